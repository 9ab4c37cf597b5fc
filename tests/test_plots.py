#!/usr/bin/env python3
# Input checks of tools/plots.py (no drawing, no matplotlib)
import importlib.util
import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "tools", "plots.py"))
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as stream:
        stream.write(text)


def band_points(band, rng=1):
    # 1/f linear in the band code, as the bank makes it, and each range 15% apart
    flo = 1 / (1 / 600 + band * 1.0e-4) * 1.15 ** (rng - 1)
    return flo, flo * 1.2, flo * 1.4


def osc_run(build, corner="tt", skip_band=None, figure_scale=1.0, bad_range=None):
    folder = os.path.join(build, "spec", "osc", corner)
    rows, log = ["range band vint_v freq_mhz"], ["Circuit: * run at tt", "range 1 band 0 at vint 0.9 V: 512 MHz at 1.71 V"]
    for rng in range(3):
        for band in range(16):
            freqs = band_points(band, rng)
            if not (band == skip_band and rng == 1):
                rows += [f"{rng} {band} {vint} {f:.6g}" for vint, f in zip((0.4, 0.9, 1.35), freqs)]
            for end, f in zip(("flo", "vcm", "fhi"), freqs):
                scale = figure_scale if end == "flo" else 1.0
                log.append(f"range{rng}_band{band}_{end}_mhz = {f * scale:.6g}")
    if bad_range is not None:
        rows.append(f"{bad_range} 3 0.4 500")
    write(os.path.join(folder, "tuning.txt"), "\n".join(rows) + "\n")
    write(os.path.join(folder, "run.log"), "\n".join(log) + "\n")


def model_params(build, corner="tt", skip_band=None, garble_band=None):
    lines = ["    p.corner = \"tt\";", "    p.int_up[0] = {{0.2, 0.3}, {1e-06, 1.1e-06}};"]
    for band in range(16):
        flo, _, fhi = band_points(band)
        vint = [0.4 + 0.19 * k for k in range(6)]
        freq = [f"{(flo + (fhi - flo) * k / 5) * 1e6:.6g}" for k in range(6)]
        if band == garble_band:
            freq[2] = "5.1e+08O"
        if band != skip_band:
            lines.append(f"    p.ring_f[{band}] = {{{{{', '.join(f'{v:g}' for v in vint)}}}, {{{', '.join(freq)}}}}};")
        lines.append(f"    p.ring_kp[{band}] = {{{{0.59, 0.97, 1.35}}, {{7e+08, 7.5e+08, 8e+08}}}};")
    write(os.path.join(build, "spec", "model", corner, "params.cpp"), "\n".join(lines) + "\n")


def noise_table(path, first=3.0, last=8.0, columns=plots.NOISE_COLUMNS):
    rows = [" ".join(columns)]
    points = int(round((last - first) * 10)) + 1
    for k in range(points):
        f = 10 ** (first + k / 10)
        rows.append(f"{f:.6e} " + " ".join(f"{-100 - k - j:.2f}" for j in range(len(columns) - 1)))
    write(path, "\n".join(rows) + "\n")


def loop_run(build, corner="tt", wave_columns=None, leave_out=None, probe_used=0):
    folder = os.path.join(build, "spec", "loop", corner)
    names = wave_columns or ["time", "v(refin)", "v(xcore.vint)", "v(xcore.vprop)", "v(xcore.vcm)"]
    files = {
        "settle_phase.txt": "t_ref_s err_ps\n2.6e-08 1200\n5.1e-08 900.5\n7.6e-08 610\n",
        "phase.txt": "t_ref_s err_ps\n1e-08 40.1\n3.5e-08 38.7\n",
        "settle.txt": " ".join(names) + "\n" + "\n".join(
            " ".join(f"{k * 1e-9 if j == 0 else 0.1 * j + 0.001 * k:.6g}" for j in range(len(names)))
            for k in range(5)) + "\n",
        "command.log": "loop tt: preset: band 1\npreset_band = 1\nsettle_us = 1.850\nlock_cycles = 20\n"
                       f"lock_err_ps = 82.70\nprobe_used = {probe_used}\n",
    }
    files["loop.txt"] = files["settle.txt"]
    for name, text in files.items():
        if name != leave_out:
            write(os.path.join(folder, name), text)


class Tables(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory(prefix="test_plots.")
        self.dir = self.tmp.name

    def tearDown(self):
        self.tmp.cleanup()

    def table(self, text):
        path = os.path.join(self.dir, "t.txt")
        write(path, text)
        return path

    def test_columns_by_name(self):
        path = self.table("time v(a) v(b)\n\n0 1.5 -2e-3\n1e-9 1.25 4\n")
        got = plots.read_table(path, ["v(b)", "time"])
        self.assertEqual(got["v(b)"], [-2e-3, 4.0])
        self.assertEqual(got["time"], [0.0, 1e-9])

    def test_missing_column(self):
        path = self.table("time v(a)\n0 1\n")
        with self.assertRaisesRegex(plots.InputError, r"no column v\(b\)"):
            plots.read_table(path, ["time", "v(b)"])

    def test_bad_inputs(self):
        cases = {
            "": "empty",
            "time v(a)\n": "no data rows",
            "time v(a)\n0 1\n1 1.8000O000e+00\n": r"t.txt:3: v\(a\) is not a number",
            "time v(a)\n0 1\n1\n": "t.txt:3: 1 fields",
            "time v(a)\n0 nan\n": r"t.txt:2: v\(a\) is nan",
        }
        for text, message in cases.items():
            with self.subTest(text=text), self.assertRaisesRegex(plots.InputError, message):
                plots.read_table(self.table(text), ["time", "v(a)"])

    def test_missing_file(self):
        with self.assertRaisesRegex(plots.InputError, "no such file"):
            plots.read_table(os.path.join(self.dir, "none.txt"), ["time"])

    def test_figures(self):
        path = self.table("x = 1\nlock_err_ps = 82.70\nnote: lock_err_ps = 9 in words\nlock_err_ps = -3.5e1\n")
        self.assertEqual(plots.read_figures(path, ["lock_err_ps"]), {"lock_err_ps": -35.0})
        with self.assertRaisesRegex(plots.InputError, "no figure settle_us"):
            plots.read_figures(path, ["lock_err_ps", "settle_us"])


class Benches(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory(prefix="test_plots.")
        self.build = self.tmp.name

    def tearDown(self):
        self.tmp.cleanup()

    def test_tuning(self):
        osc_run(self.build)
        curves = plots.tuning_data(self.build, "tt")
        self.assertEqual([c[0] for c in curves], list(range(16)))
        band, vint, freq = curves[15]
        self.assertEqual(vint, [0.4, 0.9, 1.35])
        for got, want in zip(freq, band_points(15)):
            self.assertAlmostEqual(got, want, delta=1e-3)

    def test_tuning_against_printed_figures(self):
        osc_run(self.build, figure_scale=1.01)
        with self.assertRaisesRegex(plots.InputError, "range1_band0_flo_mhz"):
            plots.tuning_data(self.build, "tt")

    def test_tuning_missing_band(self):
        osc_run(self.build, skip_band=7)
        with self.assertRaisesRegex(plots.InputError, "band 7 has 0 points in range 1"):
            plots.tuning_data(self.build, "tt")

    def test_tuning_bad_range(self):
        for bad in (3, -1, 1.5):
            with self.subTest(range=bad):
                osc_run(self.build, bad_range=bad)
                with self.assertRaisesRegex(plots.InputError, "is not one of 0..2"):
                    plots.tuning_data(self.build, "tt")

    def test_tuning_old_table(self):
        folder = os.path.join(self.build, "spec", "osc", "tt")
        write(os.path.join(folder, "tuning.txt"), "band vint_v freq_mhz\n0 0.4 600\n")
        write(os.path.join(folder, "run.log"), "range1_band0_flo_mhz = 600\n")
        with self.assertRaisesRegex(plots.InputError, "no column range"):
            plots.tuning_data(self.build, "tt")

    def test_tuning_missing_corner(self):
        osc_run(self.build)
        with self.assertRaisesRegex(plots.InputError, "bench osc at ss_hot"):
            plots.tuning_data(self.build, "ss_hot")

    def test_fit_curves(self):
        model_params(self.build)
        curves = plots.fit_curves(self.build, "tt")
        self.assertEqual(len(curves), 16)
        band, vint, freq = curves[3]
        self.assertEqual(band, 3)
        self.assertEqual(len(vint), 6)
        self.assertAlmostEqual(vint[5], 1.35)
        self.assertAlmostEqual(freq[0], band_points(3)[0], delta=1e-3)
        self.assertAlmostEqual(freq[5], band_points(3)[2], delta=1e-3)

    def test_fit_curves_bad(self):
        model_params(self.build, skip_band=9)
        with self.assertRaisesRegex(plots.InputError, "no p.ring_f of band 9"):
            plots.fit_curves(self.build, "tt")
        model_params(self.build, garble_band=4)
        with self.assertRaisesRegex(plots.InputError, r"params.cpp:\d+: p.ring_f\[4\] holds something"):
            plots.fit_curves(self.build, "tt")

    def test_noise(self):
        path = os.path.join(self.build, "spec", "model", "tt", "phase_noise.txt")
        noise_table(path)
        got = plots.noise_data(self.build)
        self.assertEqual(len(got["freq_hz"]), 51)
        self.assertEqual(got["buffer"][0], -108.0)

    def test_noise_short_or_incomplete(self):
        path = os.path.join(self.build, "spec", "model", "tt", "phase_noise.txt")
        noise_table(path, first=3.0, last=7.0)
        with self.assertRaisesRegex(plots.InputError, "not the integration band"):
            plots.noise_data(self.build)
        noise_table(path, columns=plots.NOISE_COLUMNS[:-1])
        with self.assertRaisesRegex(plots.InputError, "no column buffer"):
            plots.noise_data(self.build)

    def test_lock(self):
        loop_run(self.build)
        got = plots.lock_data(self.build, "tt")
        self.assertEqual(got["settle_phase"]["err_ps"], [1200.0, 900.5, 610.0])
        self.assertEqual(got["lock_wave"]["v(xcore.vprop)"][1], 0.301)
        self.assertEqual(got["figures"]["lock_err_ps"], 82.7)

    def test_lock_missing(self):
        loop_run(self.build, leave_out="phase.txt")
        with self.assertRaisesRegex(plots.InputError, "phase.txt: no such file"):
            plots.lock_data(self.build, "tt")
        loop_run(self.build, wave_columns=["time", "v(xcore.vint)", "v(xcore.vcm)"])
        with self.assertRaisesRegex(plots.InputError, r"no column v\(xcore.vprop\)"):
            plots.lock_data(self.build, "tt")

    def test_lock_probe_without_its_cycles(self):
        loop_run(self.build, probe_used=1)
        with self.assertRaisesRegex(plots.InputError, "2 comparisons, the in-lock 20 and the probe's"):
            plots.lock_data(self.build, "tt")

    def test_command_fails_and_draws_nothing(self):
        osc_run(self.build)
        out = os.path.join(self.build, "out")
        stderr = io.StringIO()
        with redirect_stderr(stderr):
            rc = plots.main([self.build, "--out", out, "--corners", "tt", "--run", "test"])
        self.assertEqual(rc, 1)
        self.assertIn("spec/model/tt: no run folder", stderr.getvalue())
        self.assertFalse(os.path.exists(out))


if __name__ == "__main__":
    unittest.main(verbosity=1)
