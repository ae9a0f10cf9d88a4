Design review
=============

The plan was read against the specification for faults that a concrete case can show. Each
finding below has its failing case, how bad it is, the fix that the design carries, and the test
or run in this project that covers it. R1 to R12 came from the first review of the plan, C1 to C3
from a second one, V1 to V7 from the review of the first conversion, W1, W2 and W5 from the
review of the plan for the drawn core, Y1 to Y3 from the review of CI's cost, L1 from a check of the stability benches, and D1 from a check of the documents. Rows whose test is still to come say so, and the same items stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - One bank of four DSE capacitors can't sample in every phase and also transfer. One sample
       is lost, vout reads three quarters of full scale, and it falls to agnd during the DSE
       auto-zero.
     - breaks function
     - Two banks take alternate frames. The idle bank is transferred in T1, vout is held in T2
       and T3, and an output switch leaves vout on its 10 pF load while the op-amp is
       auto-zeroed in T4.
     - ``convert`` reads vout at the end of T3 in frames 2 and 3, one reading a bank, holds the
       worse to the row, and prints the droop of vout from the end of T2 to the end of T4.
   * - R2
     - Resetting Cf onto agnd dumps Cx times 1 V into agnd while the other detector transfers,
       which moves agnd and so the charge on the 150 pF stray.
     - breaks sensitivity
     - In reset the Cf plates are shorted through the unity-gain and output-plate switches with
       the output plate on out. The plate moves to the ground only in auto-zero, when Cf holds
       its offset charge alone. The detectors have a ground buffer of their own (agcd, 50 pF),
       apart from the DSE's, whose switched charge first spoilt settling.
     - ``transfer``, and ``convert`` prints the agnd change from the end of each detector's
       auto-zero to the end of its transfer with every real switched load (agnd_dist_cd1_uv,
       agnd_dist_cd2_uv).
   * - R3
     - After reset det floats near 0 V, the first transfer has no auto-zero and its recovery
       spoils the next frame.
     - breaks function
     - The sequencer waits in a safe state like T4 with CD1 in reset, CD2 in auto-zero on det
       and exc low, so the first T1 is a valid transfer.
     - Every full-circuit bench starts from rst_n. ``powerup`` prints vout for each of the first
       four frames.
   * - R4
     - In hold det is released, so the feedback factor is about 0.94 and that loop was never
       measured.
     - costs margin
     - Hold runs with the large Miller capacitance as a fourth loop.
     - ``loop`` prints the margin of reset, auto-zero, transfer and hold, and the least.
   * - R5
     - A 55 degree two-pole loop needs about 0.95 us to reach 0.1%, and more at ss_cold.
     - breaks settling
     - The transfer loop is designed for 65 degrees or more and a crossover near 1.6 MHz at
       ss_cold. The settling bench drives exc through the REF buffer and S_EH.
     - ``settling`` at every corner.
   * - R6
     - The 170 pF of auto-zero sits behind R_az plus 1/gm2, and at 0.3 mA 1/gm2 alone spends
       the budget.
     - breaks stability or settling
     - About 0.47 mA a detector op-amp, gm2 near 7.4 mS, and an auto-zero switch of about
       150 ohm.
     - ``loop`` (auto-zero with the real switch, det switch and electrode) and ``power``.
   * - R7
     - Baseline terms that add to exactly 0.5 mV fail on most seeds, since mean plus 3s from 16
       samples scatters by 18%.
     - costs margin on a binding row
     - Mean and 3 sigma are budgeted apart, and the design aims at mean + 1.29 x 3 sigma within
       0.5 mV.
     - ``baseline``, 16 fixed-seed samples at each corner.
   * - R8
     - A run time quoted at the default reltol lets about 1 mV through on vout, and a tight
       tolerance may make CI far slower.
     - breaks the CI time aim, or judges rows inside the simulator's error
     - Each full-circuit bench states its reltol from a tenfold check, and the first run is timed
       at it.
     - The header of ``convert`` records the check (1e-4 against 1e-5 moved vout at 2 pF by
       0.7 uV). The other full-circuit decks use the same tolerance. The clock and reset
       edges are written in 0.25 ns pieces, without which some transients stop at an edge.
   * - R9
     - Normalising by the Cf that the bench measures hides a wrong Cf and any parasitic added
       in layout.
     - a binding row can't fail
     - The span is normalised by a lone 16 pF of the unit geometry outside the design, measured
       in the same deck.
     - ``convert`` and ``transfer``, and a test of the figure code that a halved Cf reads
       250 mV. The planted fault that halves Cf waits for the model.
   * - R10
     - If the start-up device injects nothing, two ramps end at the same leakage current and
       their ratio reads 1.00.
     - a binding row can't fail
     - The current after a 1 ms ramp is compared with the operating point found from a
       .nodeset, with the real op-amps as mirror loads.
     - ``startup`` at every corner, and the planted fault ``no_startup``, which is caught at tt
       and ss_cold (at ff_hot leakage starts the core by itself).
   * - R11
     - The DSE's end-of-hold sample races the detector's switches, and a fraction of a ns of
       skew between shifters is a fraction of a mV.
     - breaks the baseline row in mismatch
     - DSE bottom-plate switches and the auto-zero switches are driven by the critical shifter,
       which starts to fall at the edge and is off before any other switch moves.
     - ``baseline`` with mismatch, and ``convert`` prints the gate timing of the three groups at
       the T2 to T3 edge of frame 3.
   * - R12
     - With vdd up and vddl low, the shifters settle at random, and S_EH with S_EL, or SN1 with
       SN2, can both close.
     - breaks function at power-up
     - Each pair is driven from the two outputs of one shifter.
     - ``powerup`` ramps vdd before vddl and releases rst_n late, and prints the largest REF
       buffer and det switch currents.
   * - C1
     - Reading only frame 3's result always reads bank A, so a fault or mismatch of bank B is
       never seen.
     - a binding row can't fail
     - Benches read the ends of T3 in frames 2 and 3, which hold the results of frames 1 (bank
       A) and 2 (bank B), and keep the worse.
     - ``convert``, ``transfer``, ``baseline`` and ``drift``, and the planted fault
       ``bank_b_sample_open``, which leaves one bank B capacitor off out2.
   * - C2
     - A nominal drift run is symmetric, so CD1 and CD2 cancel at every temperature and the
       figure says little of a real part.
     - a binding row can't fail
     - Four fixed mismatch draws at typical, each kept at all three temperatures.
     - The project's own row ``drift_mismatch``.
   * - C3
     - A DSE whose only capacitor for auto-zero is CF leaves the op-amp offset on vout.
     - breaks the baseline row
     - A 10 pF offset-storage capacitor sits between the summing node and the op-amp input and is
       charged in T4 with the summing node on agnd. CF is cleared with both plates on agnd.
     - ``baseline`` with mismatch, ``dse_loop`` and ``noise`` include the capacitor.
   * - V1
     - The lone 16 pF that normalises function and sensitivity was read by integrating its source current over a ramp, which read 16.129 pF at tt with 20 ns steps against 16.034 pF by AC, so both rows read about 0.6 % high.
     - inside the margins, but a simulator error in two binding rows
     - The units share their charge with a 100 pF sense capacitor in series, and C is read from the two voltages once the ramp has ended, which holds whatever the time step.
     - The header of ``benches/stimulus.spice`` records the check: 16.03373 pF with 20, 5 and 1 ns steps and 16.03372 pF by AC. ``convert`` prints cref_pf.
   * - V2
     - vout moved by up to 1 % of full scale from the end of T2 to the end of T4, when the output switch opened for the DSE's auto-zero, and it was not settled until the end of T1.
     - breaks the output for a next stage that samples in T4 or T1
     - The output switch closes in T2 and T3 only, from a critical-group shifter of its own, is halved with a dummy on vout, and a 20 pF hold capacitor on agnd keeps vout - agnd while agnd settles.
     - The project's row ``vout_hold`` (0.1 % of full scale at every corner) from ``convert``, which also prints the excursion between the phase ends. Failure note 'vout did not hold its result through the frame'.
   * - V3
     - The baseline moves with the supply, by about -0.45 mV per volt, which makes ff_hot the weakest baseline margin.
     - costs margin on a binding row
     - A run at tt with 3.0 and 3.6 V split vout into the detectors' part, formed from their sampled outputs, and the DSE's own: the detectors' difference moved from +1.5 to -2.5 uV, the DSE's from +51 to -188 uV. The term is the charge that the DSE's switches put on its summing node, whose summing-node dummies nulled charges of different shapes at 3.3 V only. The core's layout keeps the two halves mirrored, so that the detectors' part stays small. The dummies now null the slope, and wider bottom-plate switches on capacitors 1 and 2 cancel the part that does not follow vdd (failure note 'Baseline that fell with the supply').
     - The project's row ``supply`` reads the baseline at 3.0 and 3.6 V in one run at tt and holds the slope within 0.1 mV/V: -0.0124 mV/V in the clean-clone run of f1880a2, against -0.408 mV/V before. ``baseline`` holds the window at every corner.
   * - V4
     - The gap from the critical group's off to the opening group's start is 10.3 ns at tt but 6.7 ns at ff_hot, and nothing held it.
     - a break-before-make order that could be lost unnoticed
     - None needed in the circuit.
     - The project's row ``group_gap`` (3 ns or more at every corner) from the gate timing that ``convert`` prints.
   * - V5
     - Every full-circuit bench reached its operating point only through ngspice's transient fallback, which costs about as much as the run itself.
     - costs CI time
     - Not fixed in the circuit. The cause is the sequencer's flip-flops in reset, whose inner nodes only leakage sets (failure note 'Operating point only through the transient fallback'). The ten-frame run is kept as the run that covers it, and CI stays within its time through the merged fingers of the extracted core and configurations run side by side. Later, ``.nodeset`` at vref on the 33 nets of the signal path let gmin stepping converge at every corner, and ss_cold no longer reaches the fallback (failure note 'Whole-circuit operating point fails at ss_cold').
     - ``signoff sim signoff/alkis.toml tenframes --corner tt`` on the extracted core: at 2 pF, frames 4 to 10 read within 4.2 uV (the two banks differ by that much), frame 3, which the rows read for bank B, 17 uV below the later bank-B frames, and frame 2, the result of the first frame after rst_n, 1.4 mV low.
   * - V6
     - The power-up run (R3, R12) was not held by any row, and with the core extracted the det switches' own currents no longer exist.
     - a failure at power-up could go unseen
     - ``powerup`` reads the det current through a 0 V source outside the core (``vdet`` in ``benches/frontend.spice``).
     - The project's row ``powerup`` at tt: the first full result after a late reset within 0.1 % of full scale of the fourth.
   * - V7
     - The buffers' 20 pF and the 100 pF and 50 pF decoupling were single cap_cmim devices of 13,225 to 66,564 um2, and the DSE's 10 pF 6,659 um2, against the 5,625 um2 a device of rule MIM.g.
     - can't be drawn as simulated
     - Each is split into units of the same total within 0.01 %, one instance a unit: 4 x 57.47 um in ota_buffer, 16 x 64.46 um and 8 x 64.52 um in ``spice/decoupling.spice``, 2 x 57.68 um for the DSE's offset storage.
     - Every full-circuit bench and ``buffer_loop``, ``dse_loop``, ``loop`` and ``noise`` simulate the split units.
   * - W1
     - The flat extracted core would merge out and outf and hide the Cf top plates, so the detector loops could not be broken, or would stay on the schematic unnoticed.
     - a binding row can't be measured on the drawn core
     - The core brings out out1, outf1, out2, outf2, cfa1 and cfa2 as ports, and every bench instantiates the core. The detector's own SPICE file is gone.
     - ``loop`` on the extracted core, eight loops, the least held to detector_pm.
   * - W2
     - The analog configuration's transfer, the model's transistor runs and the faults add whole transfer-length runs in series.
     - breaks the CI time aim
     - The core's configuration runs the core alone with its switch gates from the bench (``benches/core.sp``, two frames at 0 and 2 pF), and the configurations run side by side.
     - The CI time table in the README.
   * - W5
     - The power-up bench read the det switches' device currents, which the flat extraction renames.
     - the power-up case can't run on the drawn core
     - The det current is read through a 0 V source outside the core.
     - The project's row ``powerup`` on the extracted core.
   * - W3
     - With the core drawn, a halved Cf written as a patch to ``cf_pair.sch`` reaches no simulated netlist, so no figure moves.
     - a planted fault can't be caught
     - The planted fault ``halved_cf`` halves the DSE's feedback capacitor in ``spice/dse.spice``, which stays schematic and is simulated by the model's DSE block run.
     - Fault ``halved_cf``, caught by the project's row ``model_sensitivity`` (the model's own sensitivity from block runs).
   * - W4
     - Redrawing the leaf schematics with wires changes the lines that ``no_startup.patch`` matches, so the patch no longer applies.
     - a planted fault can't be caught
     - The sheets were redrawn first, each netlisting to the same devices on the same nets as before (compared device by device and terminal by terminal), and the patch was written again against the wired bias sheet.
     - Every planted fault caught in CI: ``no_startup``, ``bank_b_sample_open``, ``halved_cf``, ``bank_b_sample_frame`` and ``det_via_missing``.
   * - Y1
     - A clean-clone CI of 017e8bb took 2,793 s of wall time and 19,474 s of user CPU on 8 cores. On a 2-core machine the CPU alone is past CI's 120 minutes, so nothing could land there.
     - breaks CI on a smaller machine
     - Fewer MOSFETs in the shifters and the sequencer (777 to 639), the first result after reset settled so that benches run 12 us instead of 16 us, nodesets that let most operating points converge by gmin stepping, KLU as the linear solver, reltol 3e-4 where a check against 3e-5 allows it, and the analog configuration's row on the core alone.
     - ``.ci/run`` prints its wall and user CPU time and a table of each bench's runs with their wall and CPU time; the README's CI time section holds it for the clean-clone runs of f1880a2 (1815 s, 12,592 CPU-s) and 7f3f52d (1673 s, 11,430 CPU-s). Both miss 25 minutes and 150 CPU-minutes, which stays in ``signoff/pending``.
   * - Y2
     - The result of frame 1 read 122.70 mV at 2 pF against 124.15 mV from frame 3 on, 1.2 % low, so every full-circuit bench paid a fourth frame.
     - costs CI time; a first result a user can't take
     - The safe state closes the DSE output switch, so vout starts from agnd, and the DSE op-amp's extra Miller capacitance is off in auto-zero (failure note 'First result after reset read low').
     - The project's row ``powerup`` holds the first result after a late reset within 0.1 % of full scale; ``tenframes`` at tt, run on the clone of f1880a2 after its CI run, read the result of frame 1 at 124.305 mV, of frame 2 at 124.250 mV and of frames 3 to 9 at 124.266 to 124.269 mV, a spread of 55 uV or 0.044 % of full scale.
   * - Y3
     - The baseline fell by 0.36 to 0.41 mV per volt of vdd at every process, so a next stage on a 3.6 V supply saw a baseline 0.2 mV lower than on 3.0 V, and ff_hot was the weakest binding margin.
     - costs margin on a binding row
     - As V3: summing-node dummies sized to null the slope with vdd, and wider bottom-plate switches on capacitors 1 and 2 for the part that does not follow it.
     - The project's row ``supply`` at tt (at most 0.1 mV/V): -0.0124 mV/V in the clean-clone run of f1880a2. The baseline row's ff_hot window in the same run: -0.003 to +0.152 mV, against -0.358 to -0.147 mV before.
   * - L1
     - The stability benches reversed the sign of the injected current ratio and printed margins up to 47 degrees high.
     - hides a margin near its limit
     - Ti = -(1 + iv)/iv in ``loop`` and ``dse_loop``.
     - ``tests/test_loop_gain.py`` on three known loops.
   * - D1
     - The README and datasheet gave the held result, the first result after power-up and the gain without their conditions.
     - misleads a user
     - Each condition stated where it is read.
     - ``tests/test_datasheet.py`` for the normalised rows; the rest is text.
