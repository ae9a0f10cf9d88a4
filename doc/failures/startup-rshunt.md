# startup bench stopped at ss_cold

With rshunt in the options of every simulation, the startup ramp stopped at ss_cold on 'timestep too small' near 0.7 ms, while the whole-circuit benches needed rshunt for their operating point.

Fix: rshunt moved out of the sign-off options into the decks that need it (the whole-circuit fixture, dse_loop and noise). The startup deck also keeps the default Newton floors, since its ramp passes the start-up event.
