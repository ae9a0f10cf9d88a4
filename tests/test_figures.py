import math
import unittest

from alkis import figures
from alkis.figures import FigureError


def log(**values):
    return "\n".join(f"{name} = {value:.9e}" for name, value in values.items())


def reference(cref_pf=16.0):
    """Sense readings of a reference of cref_pf after its 1 V step, in series with 100 pF."""
    sense = cref_pf / (cref_pf + 100.0)
    return {"cref16_vs": sense, "cref16_vc": 1.0 - sense}


REFERENCE = reference()


class Readings(unittest.TestCase):
    def test_reads_meas_lines(self):
        text = "vout0_a              =  1.250000e-01 at=  1.599000e-05\nnoise line\nvout0_b = -2e-3"
        self.assertEqual(figures.readings(text), {"vout0_a": 0.125, "vout0_b": -0.002})

    def test_failed_measure_fails(self):
        with self.assertRaises(FigureError):
            figures.readings("vout0_a = failed")

    def test_nan_fails(self):
        with self.assertRaises(FigureError):
            figures.readings("vout0_a = nan")

    def test_two_values_fail_when_asked_for(self):
        values = figures.readings("vout0_a = 1\nvout0_a = 2\nvout0_b = 3")
        with self.assertRaises(FigureError):
            figures.baseline(values)

    def test_two_margins_of_one_name_fail(self):
        values = figures.readings("pm_loop_az = 60\npm_loop_az = 50\npm_loop_ct = 70")
        with self.assertRaises(FigureError):
            figures.BENCHES["loop"](values)


class Convert(unittest.TestCase):
    def values(self, span_a, span_b, cref=16.0):
        return figures.readings(log(**reference(cref), vout0_a=0.001, vout2_a=0.001 + span_a,
                                    vout0_b=-0.002, vout2_b=-0.002 + span_b))

    def test_known_span(self):
        result = figures.convert(self.values(0.125, 0.125))
        self.assertAlmostEqual(result["span_mv"], 125.0, places=6)

    def test_normalised_to_the_reference(self):
        # cap_cmim 10% high: Cf is 17.6 pF, the raw span 113.6 mV, and the figure 125 mV
        result = figures.convert(self.values(0.125 / 1.1, 0.125 / 1.1, cref=17.6))
        self.assertAlmostEqual(result["span_mv"], 125.0, places=6)

    def test_halved_feedback_capacitor_shows(self):
        # Cf built at 8 pF doubles the span, and the outside reference does not hide it
        result = figures.convert(self.values(0.25, 0.25))
        self.assertAlmostEqual(result["span_mv"], 250.0, places=6)

    def test_worse_bank_in_either_order(self):
        self.assertAlmostEqual(figures.convert(self.values(0.124, 0.094))["span_mv"], 94.0, places=6)
        self.assertAlmostEqual(figures.convert(self.values(0.094, 0.124))["span_mv"], 94.0, places=6)

    def test_swapped_sign_shows(self):
        result = figures.convert(self.values(-0.125, -0.125))
        self.assertAlmostEqual(result["span_mv"], -125.0, places=6)

    def test_missing_reading_fails(self):
        values = self.values(0.125, 0.125)
        del values["vout2_b"]
        with self.assertRaises(FigureError):
            figures.convert(values)

    def test_missing_reference_fails(self):
        values = self.values(0.125, 0.125)
        del values["cref16_vs"]
        with self.assertRaises(FigureError):
            figures.convert(values)

    def test_uncharged_reference_fails(self):
        values = self.values(0.125, 0.125)
        values["cref16_vc"] = 0.0
        with self.assertRaises(FigureError):
            figures.convert(values)

    def test_reference_reads_its_capacitance(self):
        self.assertAlmostEqual(figures.cref_pf(reference(16.034)), 16.034, places=9)
        self.assertAlmostEqual(figures.cref_pf(reference(17.6)), 17.6, places=9)


class GateTiming(unittest.TestCase):
    def values(self, crit_off_a, crit_off_b):
        edge = figures.TIMING_EDGE
        ns = 1e-9
        return {"t_crit_gfb1_start": edge + 1 * ns, "t_crit_gfb1_off": edge + crit_off_a * ns, "t_crit_gfb1_low": edge + 16 * ns,
                "t_crit_gsa2_start": edge + 2 * ns, "t_crit_gsa2_off": edge + crit_off_b * ns, "t_crit_gsa2_low": edge + 14 * ns,
                "t_open_gca1_start": edge + 29 * ns, "t_open_gca1_off": edge + 31 * ns,
                "t_open_geh_start": edge + 28 * ns, "t_open_geh_off": edge + 33 * ns,
                "t_close_gco1_start": edge + 44 * ns, "t_close_gco1_on": edge + 48 * ns,
                "t_close_gel_start": edge + 45 * ns, "t_close_gel_on": edge + 52 * ns}

    def test_groups(self):
        result = figures.gate_timing(self.values(10, 12))
        self.assertAlmostEqual(result["crit_start_ns"], 1.0, places=6)
        self.assertAlmostEqual(result["crit_fall_ns"], 15.0, places=6)
        self.assertAlmostEqual(result["crit_off_ns"], 12.0, places=6)
        self.assertAlmostEqual(result["open_start_ns"], 28.0, places=6)
        self.assertAlmostEqual(result["open_off_ns"], 33.0, places=6)
        self.assertAlmostEqual(result["close_start_ns"], 44.0, places=6)
        self.assertAlmostEqual(result["close_on_ns"], 52.0, places=6)

    def test_latest_critical_in_either_order(self):
        self.assertAlmostEqual(figures.gate_timing(self.values(10, 12))["crit_off_ns"], 12.0, places=6)
        self.assertAlmostEqual(figures.gate_timing(self.values(12, 10))["crit_off_ns"], 12.0, places=6)

    def test_least_gap_between_groups(self):
        # critical off at 12 ns and opening from 28 ns; opening off at 33 ns and closing from 44 ns
        self.assertAlmostEqual(figures.gate_timing(self.values(10, 12))["group_gap_ns"], 11.0, places=6)

    def test_overlapping_groups_give_a_negative_gap(self):
        self.assertAlmostEqual(figures.gate_timing(self.values(10, 30))["group_gap_ns"], -2.0, places=6)
        self.assertAlmostEqual(figures.gate_timing(self.values(30, 10))["group_gap_ns"], -2.0, places=6)

    def test_fourth_window_from_the_last_opening_to_the_first_closing(self):
        # opening off at 31 and 33 ns, closing from 44 and 45 ns
        self.assertAlmostEqual(figures.gate_timing(self.values(10, 12))["fourth_window_ns"], 11.0, places=6)

    def test_fourth_window_takes_the_latest_opening_and_earliest_closing_in_either_order(self):
        ns = 1e-9
        values = self.values(10, 12)
        values["t_open_gca1_off"], values["t_open_geh_off"] = values["t_open_geh_off"], values["t_open_gca1_off"]
        values["t_close_gco1_start"], values["t_close_gel_start"] = values["t_close_gel_start"], values["t_close_gco1_start"]
        self.assertAlmostEqual(figures.gate_timing(values)["fourth_window_ns"], 11.0, places=6)
        values["t_close_gel_start"] = figures.TIMING_EDGE + 60 * ns
        self.assertAlmostEqual(figures.gate_timing(values)["fourth_window_ns"], 12.0, places=6)

    def test_fourth_window_is_negative_when_closing_starts_before_opening_ends(self):
        ns = 1e-9
        values = self.values(10, 12)
        values["t_close_gco1_start"] = figures.TIMING_EDGE + 30 * ns
        self.assertAlmostEqual(figures.gate_timing(values)["fourth_window_ns"], -3.0, places=6)

    def test_missing_group_fails(self):
        values = {name: value for name, value in self.values(10, 12).items() if not name.startswith("t_open_")}
        with self.assertRaises(FigureError):
            figures.gate_timing(values)


class Hold(unittest.TestCase):
    def values(self, t2, t3, t4, t1, excursion=0.0):
        ends = (t2, t3, t4, t1)
        late = {f"late_{kind}{phase}": value for phase, value in (("3", t3), ("4", t4), ("1", t1))
                for kind in ("max", "min")}
        return {"hold_t2": t2, "hold_t3": t3, "hold_t4": t4, "hold_t1": t1,
                "hold_max": max(ends) + excursion, "hold_min": min(ends), **late}

    def test_steady_result(self):
        result = figures.hold(self.values(0.125, 0.125, 0.125, 0.125))
        self.assertAlmostEqual(result["vout_hold_pct_fs"], 0.0, places=9)
        self.assertAlmostEqual(result["vout_droop_uv"], 0.0, places=6)

    def test_droop_in_t4(self):
        # 1.25 mV lost when the output switch opens is 1 % of full scale
        result = figures.hold(self.values(0.125, 0.125, 0.12375, 0.12375))
        self.assertAlmostEqual(result["vout_hold_pct_fs"], 1.0, places=6)
        self.assertAlmostEqual(result["vout_droop_uv"], -1250.0, places=3)

    def test_largest_move_in_either_order(self):
        self.assertAlmostEqual(figures.hold(self.values(0.125, 0.1252, 0.125, 0.1249))["vout_hold_pct_fs"], 0.24, places=6)
        self.assertAlmostEqual(figures.hold(self.values(0.1249, 0.125, 0.1252, 0.125))["vout_hold_pct_fs"], 0.24, places=6)

    def test_excursion_between_the_ends(self):
        result = figures.hold(self.values(0.125, 0.125, 0.125, 0.125, excursion=0.005))
        self.assertAlmostEqual(result["vout_excursion_pct_fs"], 4.0, places=6)

    def test_late_window_leaves_the_edges_out(self):
        result = figures.hold(self.values(0.125, 0.125, 0.1251, 0.125, excursion=0.005))
        self.assertAlmostEqual(result["vout_late_pct_fs"], 0.08, places=6)

    def test_missing_end_fails(self):
        values = self.values(0.125, 0.125, 0.125, 0.125)
        del values["hold_t1"]
        with self.assertRaises(FigureError):
            figures.hold(values)


class Powerup(unittest.TestCase):
    def values(self, frame2, frame4):
        return {"vout_frame1": 0.0008, "vout_frame2": frame2, "vout_frame3": 0.1249, "vout_frame4": frame4,
                "iref_peak": 7.4e-3, "idet_peak": 0.21e-3}

    def test_first_full_result_is_the_second_frame(self):
        # the first frame reads the safe state, so only frames 2 and 4 are compared
        result = figures.powerup(self.values(0.125, 0.125))
        self.assertAlmostEqual(result["first_result_err_pct"], 0.0, places=9)
        self.assertAlmostEqual(result["iref_peak_ma"], 7.4, places=9)

    def test_error_in_either_direction(self):
        self.assertAlmostEqual(figures.powerup(self.values(0.1249, 0.125))["first_result_err_pct"], 0.08, places=6)
        self.assertAlmostEqual(figures.powerup(self.values(0.125, 0.1249))["first_result_err_pct"], 0.08, places=6)

    def test_missing_frame_fails(self):
        values = self.values(0.125, 0.125)
        del values["vout_frame4"]
        with self.assertRaises(FigureError):
            figures.powerup(values)


class TwoPoint(unittest.TestCase):
    def values(self, span_a, span_b):
        return figures.readings(log(**reference(), vout0_a=0.001, vout2_a=0.001 + span_a,
                                    vout0_b=-0.002, vout2_b=-0.002 + span_b))

    def test_on_target(self):
        self.assertAlmostEqual(figures.two_point(self.values(0.125, 0.125))["sens_err_pct"], 0.0, places=6)

    def test_halved_sensitivity(self):
        self.assertAlmostEqual(figures.two_point(self.values(0.0625, 0.0625))["sens_err_pct"], -50.0, places=6)

    def test_worse_bank_in_either_order(self):
        self.assertAlmostEqual(figures.two_point(self.values(0.125, 0.1275))["sens_err_pct"], 2.0, places=6)
        self.assertAlmostEqual(figures.two_point(self.values(0.1275, 0.125))["sens_err_pct"], 2.0, places=6)

    def test_missing_reading_fails(self):
        values = self.values(0.125, 0.125)
        del values["vout0_a"]
        with self.assertRaises(FigureError):
            figures.two_point(values)


class Core(unittest.TestCase):
    def values(self, span_f1, span_f2, reference_pf=16.0):
        """out1 and out2 of a pair that moves apart by half the span each, around 1 V."""
        readings = reference(reference_pf)
        for frame, span in ((1, span_f1), (2, span_f2)):
            for step, cx in ((0, 0.0), (2, 2.0)):
                move = span * cx / 2.0 * 1e-3
                readings[f"out1_ct_f{frame}_cx{step}"] = 1.0 + move / 2
                readings[f"out1_hold_f{frame}_cx{step}"] = 1.0026 + move / 2
                readings[f"out2_ct_f{frame}_cx{step}"] = 1.0 - move * 1.5
                readings[f"out2_hold_f{frame}_cx{step}"] = 1.0026 - move * 1.5
        return figures.readings(log(**readings))

    def test_on_target(self):
        result = figures.core(self.values(125.0, 125.0))
        self.assertAlmostEqual(result["span_f1_mv"], 125.0, places=6)
        self.assertAlmostEqual(result["sens_err_pct"], 0.0, places=6)

    def test_halved_sensitivity(self):
        self.assertAlmostEqual(figures.core(self.values(62.5, 62.5))["sens_err_pct"], -50.0, places=6)

    def test_swapped_outputs_show(self):
        self.assertAlmostEqual(figures.core(self.values(-125.0, -125.0))["sens_err_pct"], -200.0, places=6)

    def test_normalised_to_the_reference(self):
        self.assertAlmostEqual(figures.core(self.values(125.0, 125.0, 16.32))["sens_err_pct"], 2.0, places=6)

    def test_worse_frame_in_either_order(self):
        self.assertAlmostEqual(figures.core(self.values(125.0, 127.5))["sens_err_pct"], 2.0, places=6)
        self.assertAlmostEqual(figures.core(self.values(127.5, 125.0))["sens_err_pct"], 2.0, places=6)

    def test_missing_reading_fails(self):
        values = self.values(125.0, 125.0)
        del values["out2_hold_f2_cx2"]
        with self.assertRaises(FigureError):
            figures.core(values)

    def test_garbled_reading_fails(self):
        text = log(**self.values(125.0, 125.0)).replace("out1_ct_f1_cx2 = 1", "out1_ct_f1_cx2 = failed")
        with self.assertRaises(FigureError):
            figures.core(figures.readings(text))


class Ripple(unittest.TestCase):
    def values(self, change_a, change_b, amplitude=0.1):
        readings = {"ripple_v": amplitude, "still_a": 0.0001, "still_b": -0.0002}
        for degrees in figures.RIPPLE_PHASES:
            share = {0: 0.0, 90: 1.0, 180: 0.0, 270: -1.0}[degrees]
            readings[f"rippled{degrees}_a"] = 0.0001 + share * change_a * 1e-3
            readings[f"rippled{degrees}_b"] = -0.0002 + share * change_b * 1e-3
        return readings

    def test_known_change_per_volt(self):
        self.assertAlmostEqual(figures.ripple(self.values(0.02, 0.01))["ripple_mv_per_v"], 0.2, places=9)

    def test_amplitude_divides(self):
        self.assertAlmostEqual(figures.ripple(self.values(0.02, 0.01, 0.05))["ripple_mv_per_v"], 0.4, places=9)

    def test_worse_bank_in_either_order(self):
        self.assertAlmostEqual(figures.ripple(self.values(0.01, -0.03))["ripple_mv_per_v"], 0.3, places=9)
        self.assertAlmostEqual(figures.ripple(self.values(-0.03, 0.01))["ripple_mv_per_v"], 0.3, places=9)

    def test_missing_phase_fails(self):
        values = self.values(0.02, 0.01)
        del values["rippled180_b"]
        with self.assertRaises(FigureError):
            figures.ripple(values)

    def test_no_amplitude_fails(self):
        with self.assertRaises(FigureError):
            figures.ripple(self.values(0.02, 0.01, 0.0))


class TenFrames(unittest.TestCase):
    def values(self, frames):
        return {f"vout_frame{frame}": value for frame, value in zip(range(2, 11), frames)}

    def test_spread(self):
        result = figures.tenframes(self.values([0.12401] + [0.124] * 7 + [0.12399]))
        self.assertAlmostEqual(result["frame_spread_uv"], 20.0, places=6)
        self.assertAlmostEqual(result["late_spread_uv"], 10.0, places=6)

    def test_missing_frame_fails(self):
        values = self.values([0.124] * 9)
        del values["vout_frame7"]
        with self.assertRaises(FigureError):
            figures.tenframes(values)


class Transfer(unittest.TestCase):
    def values(self, slope_a, slope_b, bow=0.0):
        readings = dict(REFERENCE)
        for step, cx in enumerate(figures.TRANSFER_POINTS):
            bend = bow * cx * (2 - cx)  # zero at both ends, largest at 1 pF
            readings[f"vstep{step}_a"] = (slope_a * cx + bend) * 1e-3
            readings[f"vstep{step}_b"] = slope_b * cx * 1e-3
        return figures.readings(log(**readings))

    def test_ideal_line(self):
        result = figures.transfer(self.values(62.5, 62.5))
        self.assertAlmostEqual(result["sens_err_pct"], 0.0, places=6)
        self.assertAlmostEqual(result["inl_pct_fs"], 0.0, places=9)

    def test_halved_sensitivity(self):
        result = figures.transfer(self.values(31.25, 31.25))
        self.assertAlmostEqual(result["sens_err_pct"], -50.0, places=6)

    def test_worse_bank_in_either_order(self):
        self.assertAlmostEqual(figures.transfer(self.values(62.5, 61.25))["sens_err_pct"], -2.0, places=6)
        self.assertAlmostEqual(figures.transfer(self.values(61.25, 62.5))["sens_err_pct"], -2.0, places=6)

    def test_bow_gives_nonlinearity(self):
        # a 1 mV bow at mid-scale is fitted 0.5 mV up and leaves residuals of 0.5 mV
        result = figures.transfer(self.values(62.5, 62.5, bow=1.0))
        self.assertAlmostEqual(result["inl_a_pct_fs"], 0.5 / 125 * 100, places=6)
        self.assertAlmostEqual(result["inl_pct_fs"], 0.5 / 125 * 100, places=6)
        self.assertAlmostEqual(result["sens_err_pct"], 0.0, places=6)


class Baseline(unittest.TestCase):
    def test_worse_bank_in_either_order(self):
        self.assertAlmostEqual(figures.baseline({"vout0_a": 0.0001, "vout0_b": -0.0003})["baseline_mv"], -0.3)
        self.assertAlmostEqual(figures.baseline({"vout0_a": -0.0003, "vout0_b": 0.0001})["baseline_mv"], -0.3)

    def test_missing_bank_fails(self):
        with self.assertRaises(FigureError):
            figures.baseline({"vout0_a": 0.0001})


class Supply(unittest.TestCase):
    def values(self, bank_a, bank_b, supplies=(3.0, 3.6)):
        """Readings in mV at the two supplies for each bank."""
        found = {"vdd_lo": supplies[0], "vdd_hi": supplies[1]}
        for bank, (low, high) in (("a", bank_a), ("b", bank_b)):
            found[f"vout0_{bank}_lo"], found[f"vout0_{bank}_hi"] = low * 1e-3, high * 1e-3
        return figures.readings(log(**found))

    def test_known_slope(self):
        # 0.0534 mV at 3.0 V and -0.192 mV at 3.6 V fall by 0.409 mV per volt
        result = figures.supply(self.values((0.0534, -0.192), (0.0534, -0.192)))
        self.assertAlmostEqual(result["supply_mv_per_v"], -0.409, places=3)
        self.assertAlmostEqual(result["baseline_hi_mv"], -0.192, places=6)

    def test_rising_baseline_is_positive(self):
        result = figures.supply(self.values((-0.03, 0.03), (-0.03, 0.03)))
        self.assertAlmostEqual(result["supply_mv_per_v"], 0.1, places=6)

    def test_measured_supplies(self):
        # the same change over 3.0 to 3.3 V is twice the slope
        result = figures.supply(self.values((0.0, -0.06), (0.0, -0.06), supplies=(3.0, 3.3)))
        self.assertAlmostEqual(result["supply_mv_per_v"], -0.2, places=6)

    def test_worse_bank_in_either_order(self):
        one = figures.supply(self.values((0.05, 0.08), (0.05, -0.19)))
        other = figures.supply(self.values((0.05, -0.19), (0.05, 0.08)))
        self.assertAlmostEqual(one["supply_mv_per_v"], -0.4, places=6)
        self.assertAlmostEqual(other["supply_mv_per_v"], -0.4, places=6)
        self.assertAlmostEqual(one["supply_a_mv_per_v"], 0.05, places=6)

    def test_missing_reading_fails(self):
        values = self.values((0.05, -0.19), (0.05, -0.19))
        del values["vout0_b_hi"]
        with self.assertRaises(FigureError):
            figures.supply(values)

    def test_missing_supply_fails(self):
        values = self.values((0.05, -0.19), (0.05, -0.19))
        del values["vdd_lo"]
        with self.assertRaises(FigureError):
            figures.supply(values)

    def test_one_supply_twice_fails(self):
        with self.assertRaises(FigureError):
            figures.supply(self.values((0.05, -0.19), (0.05, -0.19), supplies=(3.3, 3.3)))

    def test_garbled_reading_fails(self):
        with self.assertRaises(FigureError):
            figures.readings("vdd_lo = 3.0\nvdd_hi = 3.6\nvout0_a_lo = failed")
        values = figures.readings("vdd_lo = 3.0\nvdd_hi = 3.6\nvout0_a_lo = 1e-4\nvout0_a_hi = -1e-4\n"
                                  "vout0_b_lo = 1e-4\nvout0_b_hi = -1e-4\nvout0_b_hi = 2e-4")
        with self.assertRaises(FigureError):
            figures.supply(values)


class Drift(unittest.TestCase):
    def test_known_drift(self):
        # 0.4 mV from cold to hot is 6.4 fF at 62.5 mV/pF
        values = {"vtemp0_a": 0.0003, "vtemp1_a": 0.0001, "vtemp2_a": -0.0001,
                  "vtemp0_b": 0.0, "vtemp1_b": 0.0, "vtemp2_b": 0.0}
        self.assertAlmostEqual(figures.drift(values)["baseline_drift_ff"], 6.4, places=6)

    def test_worse_bank_in_either_order(self):
        one = {"vtemp0_a": 0.0, "vtemp1_a": 0.0, "vtemp2_a": 0.0001,
               "vtemp0_b": 0.0, "vtemp1_b": 0.0, "vtemp2_b": 0.0002}
        other = {name.replace("_a", "_x").replace("_b", "_a").replace("_x", "_b"): value for name, value in one.items()}
        self.assertAlmostEqual(figures.drift(one)["baseline_drift_ff"], 3.2, places=6)
        self.assertAlmostEqual(figures.drift(other)["baseline_drift_ff"], 3.2, places=6)


class Settling(unittest.TestCase):
    def test_largest_error(self):
        values = {"fast_t1": 1.1000, "slow_t1": 1.1000, "fast_t3": 0.87525, "slow_t3": 0.8750}
        self.assertAlmostEqual(figures.settling(values)["settle_err_pct"], 0.2, places=6)

    def test_no_readings_fail(self):
        with self.assertRaises(FigureError):
            figures.settling({})

    def test_unpaired_reading_fails(self):
        with self.assertRaises(FigureError):
            figures.settling({"fast_t1": 1.0})


class Noise(unittest.TestCase):
    def test_detector_alone(self):
        # 1 mV rms a detector sample gives 0.707 mV a frame, 141 uV in 25 frames, 2.26 fF
        values = {"out_ct": 1e-3, "cfa_az": 0.0, "cs_track": 0.0, "vout_dse": 0.0}
        self.assertAlmostEqual(figures.noise(values)["noise_ff"], 1e-3 / math.sqrt(2) / 5 / 62.5e-3 * 1e3, places=6)

    def test_stored_noise_is_amplified(self):
        values = {"out_ct": 0.0, "cfa_az": 1e-4, "cs_track": 0.0, "vout_dse": 0.0}
        expected = figures.NOISE_GAIN * 1e-4 / math.sqrt(2) / 5 / 62.5e-3 * 1e3
        self.assertAlmostEqual(figures.noise(values)["noise_ff"], expected, places=6)

    def test_missing_fails(self):
        with self.assertRaises(FigureError):
            figures.noise({"out_ct": 1e-3})


class Margins(unittest.TestCase):
    def test_least_in_either_order(self):
        self.assertEqual(figures.BENCHES["loop"]({"pm_loop_ct": 61.0, "pm_loop_az": 57.5})["pm_deg"], 57.5)
        self.assertEqual(figures.BENCHES["loop"]({"pm_loop_az": 57.5, "pm_loop_ct": 61.0})["pm_deg"], 57.5)

    def test_no_readings_fail(self):
        with self.assertRaises(FigureError):
            figures.BENCHES["loop"]({"gain_db": 80.0})


class CommandLine(unittest.TestCase):
    def test_garbled_log_fails(self):
        import tempfile
        from pathlib import Path
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.log"
            path.write_text("vout0_a = failed\n")
            self.assertEqual(figures.main(["baseline", str(path)]), 1)

    def test_missing_log_fails(self):
        self.assertEqual(figures.main(["baseline", "/nonexistent/run.log"]), 1)


if __name__ == "__main__":
    unittest.main()
