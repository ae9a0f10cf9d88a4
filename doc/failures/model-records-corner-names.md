# Temperature record refused its parameter files

The first `make model-records` stopped at the temperature sweep with 'the parameter files are of several corners'.

Cause: the interpolation refused parameter sets with different corner names, so that files of two processes could not be mixed, but the seven block runs of `model/records.toml` are corners of their own, named after their temperature (tt_m40c to tt_105c).

Fix: the sweep now requires one process (the corner name up to its first underscore) and one supply, which is what the check was for. The test that mixes a tt and an ff file still fails as before.
