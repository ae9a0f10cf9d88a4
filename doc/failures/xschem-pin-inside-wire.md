# Wired sheets: a pin inside a wire joins that wire

xschem joins a pin or a wire end that lies anywhere on a wire, not only at its ends, while two wires that merely cross stay apart. In the redrawn leaf sheets this matters where a bias line runs at the height of a transistor's bulk pin, because the bulk pin sits on the drawn drain-source line: a gate line drawn straight through a device would tie its bulk to that net without any visible junction.

Fix: gate lines and buses pass a device below its drain or above its source, never at the height of its bulk pin, and every wire is broken at each junction so that the sheet shows a dot wherever two nets really join. Each redrawn sheet was netlisted as `make netlists` does it and compared with the netlist of the earlier sheet device by device (instance, model, parameters and the net on every terminal), and all six came out the same, with the internal nets keeping their names through `lab_wire` labels.
