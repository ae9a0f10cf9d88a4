# detector layout: old cells read back into a new build

The driver loads the cell detector in build/layout, and Magic read the detector.mag of the previous build instead of starting from an empty cell. draw_detector then painted over the old instances, so R1 was still drawn with the thick-oxide ring that had just been removed from the script, and its DRC error stayed.

Fix: the Makefile deletes build/layout/*.mag before Magic runs, so every build starts empty.
