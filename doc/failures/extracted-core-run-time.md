# The extracted core made every full-circuit run slower

Magic extracts every gate finger as a MOSFET of its own, so the core's 66 transistors (44 after the shorted dummies) came into the full-circuit benches as 494 devices. Most of a transient's time goes into evaluating devices, and convert at tt took 306 s against about 190 s on the schematic. The first clean-clone CI with the extracted core ran past the 45 minutes that CI may take.

Fix: `layout/merge_fingers.py` turns signoff's extraction back into the schematic's form: fingers with the same model, length, gate, bulk and pair of source and drain nets become one device with their summed width, junction areas and perimeters and ng set to their count, and shorted dummies are left out, as LVS leaves them out. The parasitic capacitors are kept as they are. `signoff/alkis.toml` simulates that netlist through the core's `extracted` key, while `signoff/alkis_core.toml` keeps simulating the unmerged extraction. convert at tt then took 197 s and read the same within 2 uV: span 124.460 against 124.458 mV, vout at 0 pF -0.062 and -0.063 mV against -0.063 and -0.062 mV, hold 0.0638 % in both.
