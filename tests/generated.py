"""The check that a committed generated file is what its generator writes today."""

import os
import tempfile

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")


def assert_generated(test, main, name):
    """Write benches/NAME again with main(path) and compare it with the committed file."""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, name)
        main(path)
        with open(path) as fresh, open(os.path.join(BENCHES, name)) as kept:
            test.assertEqual(fresh.read(), kept.read())
