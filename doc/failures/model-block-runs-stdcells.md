# Sequencer missing from the model's block runs

The first switch-charge block run stopped with 'unknown subckt: sg13g2_and2_1' in the sequencer.

Cause: a command bench gets the cells of its `cell` list in $SIGNOFF_NETLIST, but not the kit's standard cells, which signoff adds only to plain decks. The level shifters carry their own copy of sg13g2_inv_1, so only the sequencer missed them.

Fix: `model/blocks.py` includes the kit's `sg13g2_stdcell.spice` in every deck that holds the sequencer. ngspice keeps the first of the two sg13g2_inv_1 definitions and warns about the second; both are the kit's cell.
