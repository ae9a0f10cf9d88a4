import os
import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path

from alkis import citime, cpumeter


def run_folder(root, bench, corner, start, seconds):
    """A folder as signoff leaves it: run.log.cmd written at the start, run.log at the end."""
    folder = Path(root, bench, corner)
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log.cmd", (start, start))
    os.utime(folder / "run.log", (start + seconds, start + seconds))
    return folder


class TimeTable(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name, "spec")
        self.meter = Path(self.folder.name, "cpu.tsv")

    def tearDown(self):
        self.folder.cleanup()

    def test_wall_from_the_logs_and_cpu_from_the_meter(self):
        start = time.time() - 1000
        convert = run_folder(self.root, "convert", "tt", start, 300)
        run_folder(self.root, "convert", "ss_cold", start, 400)
        run_folder(self.root, "convert", "ss_cold_sample_2", start, 500)
        self.meter.write_text("folder\tcpu_s\tcommand\n"
                              f"{convert.resolve()}\t290.5\tngspice -b run.sp\n"
                              f"{convert.resolve()}/sub\t4.5\tpython3 x\n")
        found = sorted(citime.runs(self.root, citime.meter(self.meter)))
        self.assertEqual([(bench, corner) for bench, corner, _, _ in found],
                         [("convert", "ss_cold"), ("convert", "ss_cold"), ("convert", "tt")])
        self.assertAlmostEqual(found[2][2], 300, delta=0.01)
        self.assertEqual(found[2][3], 295.0)
        self.assertIsNone(found[0][3])

    def test_a_command_bench_is_a_run(self):
        start = time.time() - 1000
        folder = Path(self.root, "model", "tt")
        folder.mkdir(parents=True)
        (folder / "command.log.cmd").write_text("python3 -m model.bench agreement\n")
        (folder / "command.log").write_text("done\n")
        os.utime(folder / "command.log.cmd", (start, start))
        os.utime(folder / "command.log", (start + 250, start + 250))
        self.meter.write_text(f"folder\tcpu_s\tcommand\n{folder.resolve()}\t370\tngspice -b dse.sp\n")
        found = citime.runs(self.root, citime.meter(self.meter))
        self.assertEqual(len(found), 1)
        self.assertEqual(found[0][:2], ("model", "tt"))
        self.assertAlmostEqual(found[0][2], 250, delta=0.01)
        self.assertEqual(found[0][3], 370.0)
        (folder / "command.log").unlink()
        with self.assertRaises(citime.TimeError):
            citime.runs(self.root, [])

    def test_each_fault_is_one_run_with_all_below_it(self):
        start = time.time() - 1000
        faults = Path(self.folder.name, "faults")
        fault = run_folder(faults, "halved_cf", "", start, 200)
        run_folder(fault, "run/spec/model_blocks", "tt", start, 100)
        self.meter.write_text("folder\tcpu_s\tcommand\n"
                              f"{(fault / 'run/spec/model_blocks/tt').resolve()}\t150\tngspice\n"
                              f"{fault.resolve()}\t2\tpatch\n")
        found = citime.fault_runs(faults, citime.meter(self.meter))
        self.assertEqual(len(found), 1)
        self.assertEqual(found[0][:2], ("halved_cf", ""))
        self.assertAlmostEqual(found[0][2], 200, delta=0.01)
        self.assertEqual(found[0][3], 152.0)
        self.assertIn("| fault | corner |", citime.table(found, "fault"))
        (fault / "run.log").unlink()
        with self.assertRaises(citime.TimeError):
            citime.fault_runs(faults, [])

    def test_table_says_which_runs_were_not_sampled(self):
        text = citime.table([("convert", "tt", 300.0, 295.0), ("convert", "tt", 310.0, None)])
        self.assertIn("| convert | tt | 2 | 300 to 310 | 610 | 295 (1 runs not sampled) |", text)
        self.assertIn("| all | | 2 | | 610 | 295 (1 runs not sampled) |", text)

    def test_an_unfinished_run_is_an_error(self):
        folder = Path(self.root, "baseline", "tt")
        folder.mkdir(parents=True)
        (folder / "run.log.cmd").write_text("ngspice\n")
        with self.assertRaises(citime.TimeError):
            citime.runs(self.root, [])

    def test_no_runs_is_an_error(self):
        self.root.mkdir()
        with self.assertRaises(citime.TimeError):
            citime.runs(self.root, [])

    def test_a_meter_line_that_does_not_read_is_an_error(self):
        self.meter.write_text("folder\tcpu_s\tcommand\n/x\tmany\tngspice\n")
        with self.assertRaises(citime.TimeError):
            citime.meter(self.meter)
        self.meter.write_text("something else\n")
        with self.assertRaises(citime.TimeError):
            citime.meter(self.meter)


class Meter(unittest.TestCase):
    def test_reads_a_process_in_the_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = os.path.realpath(folder)
            child = subprocess.Popen([sys.executable, "-c", "import time\nt = time.time()\nwhile time.time() - t < 3: pass"],
                                     cwd=folder)
            try:
                time.sleep(1.5)
                seen = {}
                cpumeter.sample(folder, seen)
            finally:
                child.wait()
            self.assertEqual(len(seen), 1)
            where, command, cpu = next(iter(seen.values()))
            self.assertEqual(where, folder)
            self.assertIn("time.time()", command)
            self.assertGreater(cpu, 0.5)
            out = Path(folder, "cpu.tsv")
            cpumeter.write(out, seen)
            self.assertEqual(citime.meter(out)[0][0], Path(folder))

    def test_leaves_out_processes_elsewhere(self):
        with tempfile.TemporaryDirectory() as folder:
            seen = {}
            cpumeter.sample(os.path.realpath(folder), seen)
            self.assertEqual(seen, {})


if __name__ == "__main__":
    unittest.main()
