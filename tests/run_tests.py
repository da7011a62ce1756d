#!/usr/bin/env python3
"""Short tests of the project's own measurements: the bench decks, their includes and the scripts.

The decks run on a behavioural stand-in of the macro (tests/cases/fake_alfit.spice) whose
answers are known in closed form. Each test prints a line, and the last line counts them.
"""
import cmath
import math
import os
import re
import shutil
import subprocess
import sys
import statistics
import tempfile
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class Workspace:
    """A copy of benches/ beside a netlist/alfit.spice that is the stand-in."""

    def __init__(self, netlist=CASES / "fake_alfit.spice"):
        self.folder = Path(tempfile.mkdtemp(prefix="alfit_test_"))
        shutil.copytree(ROOT / "benches", self.folder / "benches")
        (self.folder / "netlist").mkdir()
        shutil.copy(netlist, self.folder / "netlist" / "alfit.spice")
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.centre_phase(180)
        self.cutoff_phase(270)

    def centre_phase(self, degrees, offset=None):
        """The stand-in is a linear, ideal biquad, whose phase at the centre is exactly 180 degrees to AC and tone alike."""
        path = self.folder / "benches" / "nominal.inc"
        text = path.read_text()
        text = re.sub(r"(?m)^set (centre|tone)_phase_deg = .*$", rf"set \1_phase_deg = {degrees}", text)
        if offset is not None:
            text = re.sub(r"(?m)^set reference_offset_deg = .*$", f"set reference_offset_deg = {offset}", text)
        path.write_text(text)

    def cutoff_phase(self, degrees):
        """In lowpass the stand-in lags its DC phase by exactly 90 degrees at the cutoff, to AC and tone alike."""
        path = self.folder / "benches" / "nominal.inc"
        text = re.sub(r"(?m)^set lowpass_(tone_)?phase_deg = .*$", rf"set lowpass_\1phase_deg = {degrees}", path.read_text())
        path.write_text(text)

    def run(self, bench, params="", edit=None):
        """Run benches/BENCH.sp with vdd = 1.8 V and the stand-in's parameters; return (figures, log, code)."""
        text = (self.folder / "benches" / f"{bench}.sp").read_text()
        if edit:
            text = edit(text)
        lines = text.split("\n")
        lines.insert(1, ".param vdd=1.8")
        end = max(n for n, line in enumerate(lines) if line.strip().lower() == ".end")
        lines.insert(end, f".param {params}" if params else "")
        deck = self.folder / "benches" / f"test_{bench}.sp"
        deck.write_text("\n".join(lines))
        return run_ngspice(deck, self.folder)

    def close(self):
        shutil.rmtree(self.folder, ignore_errors=True)


def run_ngspice(deck, init_folder):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(init_folder)))
    log = done.stdout + done.stderr
    figures = {name.lower(): float(value) for name, value in FIGURE.findall(log)}
    return figures, log, done.returncode


def failed(log, code):
    return code != 0 or re.search(r"(?mi)^error|no such vector|is not available|singular matrix|stepping failed", log) is not None


def near(figures, name, expected, tolerance):
    assert name in figures, f"{name} was not printed"
    assert abs(figures[name] - expected) <= tolerance, f"{name} = {figures[name]:.4g}, expected {expected:.4g} +- {tolerance}"


# Known answers of the stand-in: centre 853 kHz + 10 kHz a code, 6 kHz more from the jump code on.
def centre(code, jump_code=16):
    return 853e3 + 10e3 * code + 6e3 * (code >= jump_code)


def nominal_constant(name):
    return float(re.search(rf"(?m)^set {name} = (\S+)", (ROOT / "benches" / "nominal.inc").read_text())[1])


def kept_below(reference_deg):
    """Centre under which an ideal Q = 2 biquad keeps a bit: 2 (x - 1/x) = tan(reference - 180 degrees)."""
    half_tan = math.tan(math.radians(reference_deg - 180)) / 2
    return (half_tan + math.sqrt(half_tan**2 + 4)) / 2 * 1e6


def test_trim_lands_within_half_a_step_of_1mhz(space):
    # The reference lies half a step above the centre, so 1003 kHz (code 15) is kept
    # and 1013 kHz is not. Without the offset the search would stop at code 14.
    limit = kept_below(180 + nominal_constant("reference_offset_deg"))
    assert centre(15) < limit < centre(16), limit
    figures, log, code = space.run("trim", "fake_f_low=853k")
    assert not failed(log, code), log[-2000:]
    near(figures, "code", 15, 0)
    near(figures, "f0_error_pct", 100 * (centre(15) / 1e6 - 1), 0.05)
    near(figures, "q_error_pct", 0, 0.3)
    nominal = int(nominal_constant("code_nominal"))
    near(figures, "untrimmed_pct", 100 * (centre(nominal) / 1e6 - 1), 0.05)


def test_trim_prints_the_phase_at_the_centre(space):
    # a lag of 28 ns at the output takes about 10 degrees off the biquad's 180 at 1 MHz
    lag = 28e-9
    figures, log, code = space.run("trim", f"fake_f_low=853k fake_lag={lag}")
    assert not failed(log, code), log[-2000:]
    # the lag tilts the -3 dB points, so the biquad's own phase at the measured centre counts too
    f, f0 = figures["centre_khz"] * 1e3, centre(int(figures["code"]))
    expected = 180 - math.degrees(math.atan(2 * (f / f0 - f0 / f)) + math.atan(2 * math.pi * f * lag))
    near(figures, "phase_at_centre_deg", expected, 0.5)
    near(figures, "tone_phase_at_centre_deg", expected, 0.5)


def test_tone_phase_ignores_the_output_level(space):
    # 0.5 V more or less at out must not move the phase taken from the tone
    for level in ("0.5", "-0.5"):
        figures, log, code = space.run("trim", f"fake_f_low=853k fake_dc={level}")
        assert not failed(log, code), log[-2000:]
        near(figures, "code", 15, 0)
        near(figures, "tone_phase_at_centre_deg", figures["phase_at_centre_deg"], 0.2)


def test_searches_compare_against_the_centre_phase(space):
    # With the centre phase 4.5 degrees short of 180 and no offset, an ideal Q = 2
    # filter keeps a bit while its centre is below 1 MHz times x, where 2 (x - 1/x) = -tan(4.5 deg).
    expected = max(code for code in range(32) if centre(code) < kept_below(175.5))
    try:
        space.centre_phase(175.5, offset=0)
        figures, log, code = space.run("trim", "fake_f_low=853k")
        assert not failed(log, code), log[-2000:]
        near(figures, "code", expected, 0)
        shutil.copy(CASES / "search_ac_code.sp", space.folder / "benches" / "search_ac_code.sp")
        text = (space.folder / "benches" / "search_ac_code.sp").read_text().replace("../../benches/", "")
        (space.folder / "benches" / "search_ac_code.sp").write_text(text)
        figures, log, code = space.run("search_ac_code", "fake_f_low=853k")
        assert not failed(log, code), log[-2000:]
        near(figures, "code", expected, 0)
    finally:
        space.centre_phase(180, offset=nominal_constant("reference_offset_deg"))


def biquad_phase(f0, f=1e6, q=2):
    """Phase of the stand-in's out against its input, in degrees: 180 at the centre, falling above it."""
    return 180 - math.degrees(math.atan(q * (f / f0 - f0 / f)))


def test_timed_trim_lands_where_the_settled_search_does(space):
    # The stand-in settles within a microsecond of a code change, so each step's phase is
    # the settled one and the search takes 16 (dropped), 8, 12, 14 and 15, as the trim bench does.
    figures, log, code = space.run("timed_trim", "fake_f_low=853k")
    assert not failed(log, code), log[-2000:]
    for bit, trial in zip((4, 3, 2, 1, 0), (16, 8, 12, 14, 15)):
        near(figures, f"bit{bit}_code", trial, 0)
        near(figures, f"bit{bit}_settled_deg", biquad_phase(centre(trial)), 0.2)
        near(figures, f"bit{bit}_timing_error_deg", 0, 0.05)
    near(figures, "code", 15, 0)
    near(figures, "f0_error_pct", 100 * (centre(15) / 1e6 - 1), 0.05)
    near(figures, "decisions_changed", 0, 0)


def test_timed_trim_reads_a_code_that_settles_late(space):
    # The centre follows the code with a time constant of the tester's wait over 1.6. Over the
    # window of four periods after the wait, the code after bit 4's edge has only reached
    # 16 (1 - exp(-t / tau)), about 13, and the phase reads high above the centre: a negative
    # timing error, which turns the first decision. The stand-in's own response is much faster
    # than tau, so the expected phase is the mean of the static phase over the window.
    wait = float(nominal_constant("bit_wait"))
    tau = wait / 1.6
    figures, log, code = space.run("timed_trim", f"fake_f_low=853k fake_code_tau={tau}")
    assert not failed(log, code), log[-2000:]
    times = [wait + 4e-6 * k / 400 for k in range(401)]
    timed = statistics.mean(biquad_phase(centre(16 * (1 - math.exp(-t / tau)), 99)) for t in times)
    expected = timed - biquad_phase(centre(16))
    assert expected < -5, expected
    near(figures, "bit4_timing_error_deg", expected, 0.15 * abs(expected))
    assert figures["decisions_changed"] >= 1, figures
    found = int(figures["code"])
    near(figures, "f0_error_pct", 100 * abs(centre(found) / 1e6 - 1), 0.05)


def test_trim_saturates_at_both_ends(space):
    for bench in ("trim", "lowpass_trim"):
        figures, log, code = space.run(bench, "fake_f_low=1.1meg")
        assert not failed(log, code), log[-2000:]
        near(figures, "code", 0, 0)
        figures, log, code = space.run(bench, "fake_f_low=500k")
        assert not failed(log, code), log[-2000:]
        near(figures, "code", 31, 0)


def test_trim_reads_q(space):
    figures, log, code = space.run("trim", "fake_f_low=853k fake_q=2.5")
    assert not failed(log, code), log[-2000:]
    near(figures, "q_error_pct", 25, 0.5)


def test_trim_sweep_finds_the_largest_step_late_and_early(space):
    for jump_code in (16, 3):
        figures, log, code = space.run("trim_sweep", f"fake_f_low=853k fake_jump_code={jump_code}")
        assert not failed(log, code), log[-2000:]
        steps = [100 * (centre(k + 1, jump_code) / centre(k, jump_code) - 1) for k in range(31)]
        near(figures, "step_max_pct", max(steps), 0.02)
        near(figures, "f_low_khz", centre(0, jump_code) / 1e3, 0.5)
        near(figures, "f_high_khz", centre(31, jump_code) / 1e3, 0.5)


def test_trim_sweep_counts_a_falling_step(space):
    figures, log, code = space.run("trim_sweep", "fake_f_low=853k fake_jump_code=20 fake_jump=-25k")
    assert not failed(log, code), log[-2000:]
    near(figures, "step_max_pct", 100 * (1 - (centre(20, 99) - 25e3) / centre(19, 99)), 0.02)


def test_drift_hot_and_cold(space):
    figures, log, code = space.run("drift", "fake_f_low=853k fake_tc_hot=-1m")
    assert not failed(log, code), log[-2000:]
    near(figures, "drift_pct", 5.8, 0.02)
    near(figures, "drift_cold_pct", 0, 0.01)
    figures, log, code = space.run("drift", "fake_f_low=853k fake_tc_cold=1m")
    assert not failed(log, code), log[-2000:]
    near(figures, "drift_pct", 4.7, 0.02)
    near(figures, "drift_cold_pct", 6.7, 0.02)


def test_hd3_of_a_known_cubic(space):
    for bench in ("hd3", "lowpass_hd3"):
        figures, log, code = space.run(bench, "fake_f_low=853k fake_k3=8 fake_k2=0.4")
        assert not failed(log, code), log[-2000:]
        # out = v + k3 v^3 at 50 mV peak: HD3 = (k3 A^3/4) / (A + 3 k3 A^3/4)
        amplitude = 0.05
        near(figures, "hd3_dbc", 20 * math.log10((8 * amplitude**3 / 4) / (amplitude + 6 * amplitude**3 / 4)), 0.2)


def test_bandpass_rejection_and_distortion(space):
    figures, log, code = space.run("bandpass", "fake_f_low=853k fake_k2=0.2 fake_k3=8")
    assert not failed(log, code), log[-2000:]
    near(figures, "rejection_db", 10 * math.log10(1 + 4 * (4 - 0.25) ** 2), 0.05)
    amplitude = 0.05
    distortion = math.hypot(0.2 * amplitude**2 / 2, 8 * amplitude**3 / 4)
    fundamental = amplitude + 6 * amplitude**3 / 4
    near(figures, "tone_thd_dbc", 20 * math.log10(distortion / fundamental), 0.2)
    near(figures, "hd2_out_dbc", 20 * math.log10(0.2 * amplitude**2 / 2 / fundamental), 0.2)
    near(figures, "hd3_out_dbc", 20 * math.log10(8 * amplitude**3 / 4 / fundamental), 0.2)
    # the stand-in's vo is linear, and the terms are added after it
    assert figures["hd2_vo_dbc"] < -80 and figures["hd3_vo_dbc"] < -80, figures


def test_noise_of_a_known_resistor(space):
    figures, log, code = space.run("noise", "fake_f_low=853k fake_rnoise=99k")
    assert not failed(log, code), log[-2000:]
    # source 1 kOhm and 99 kOhm in series, 1 MHz wide, at 27 C
    near(figures, "vn_in_uv", 1e6 * math.sqrt(4 * 1.380649e-23 * 300.15 * 100e3 * 1e6), 0.3)


def test_supply_current(space):
    figures, log, code = space.run("supply", "fake_f_low=853k fake_idd=137u")
    assert not failed(log, code), log[-2000:]
    near(figures, "idd_ua", 137, 0.1)


# Known answer of the stand-in's supply path: a fraction of vdd through one pole.
def coupled_db(fraction, hertz, pole=300e3):
    return 20 * math.log10(fraction / math.sqrt(1 + (hertz / pole) ** 2))


def test_supply_rejection_of_a_known_pole(space):
    figures, log, code = space.run("supply_rejection", "fake_f_low=853k fake_psr=0.01 fake_lp_psr=0.05 fake_psr_pole=300k")
    assert not failed(log, code), log[-2000:]
    near(figures, "psr_100k_db", coupled_db(0.01, 100e3), 0.05)
    near(figures, "psr_1meg_db", coupled_db(0.01, 1e6), 0.05)
    near(figures, "lowpass_psr_100k_db", coupled_db(0.05, 100e3), 0.05)
    near(figures, "lowpass_psr_1meg_db", coupled_db(0.05, 1e6), 0.05)


def test_supply_rejection_fails_without_its_output(space):
    netlist = space.folder / "netlist" / "alfit.spice"
    original = netlist.read_text()
    try:
        netlist.write_text(original.replace("Bout out vss", "Bout dangling vss"))
        figures, log, code = space.run("supply_rejection", "fake_f_low=853k fake_psr=0.01 fake_lp_psr=0.05")
        assert failed(log, code) or not figures, "supply_rejection ran on a macro with no output"
    finally:
        netlist.write_text(original)


def test_a_missing_output_fails(space):
    netlist = space.folder / "netlist" / "alfit.spice"
    original = netlist.read_text()
    try:
        netlist.write_text(original.replace("Bout out vss", "Bout dangling vss"))
        for bench in ("trim", "timed_trim", "hd3", "noise", "lowpass_trim", "lowpass", "lowpass_noise", "mode_change"):
            figures, log, code = space.run(bench, "fake_f_low=853k")
            assert failed(log, code) or not figures, f"{bench} ran on a macro with no output"
    finally:
        netlist.write_text(original)


def test_a_garbled_include_fails(space):
    figures, log, code = space.run("trim_sweep", "", lambda text: text.replace(".include centre.inc", ".include centre_missing.inc"))
    assert failed(log, code) or "step_max_pct" not in figures


# Known answers of the stand-in in lowpass: an ideal biquad at fake_lp_ratio of its centre.
def cutoff(code, f_low=853e3, ratio=0.5, jump_code=16):
    return ratio * (f_low + 10e3 * code + 6e3 * (code >= jump_code))


def lowpass_lag(hertz, f0, q=0.7071, lag=0.0):
    """Lag of the stand-in's out behind its DC phase in lowpass, in degrees."""
    x = hertz / f0
    return math.degrees(math.atan2(x / q, 1 - x * x) + 2 * math.pi * hertz * lag)


def lowpass_code(offset=None, lag=0.0, **stand_in):
    """The highest code whose lag at 500 kHz is over the reference, which the five steps find."""
    offset = nominal_constant("lowpass_offset_deg") if offset is None else offset
    kept = [code for code in range(32) if lowpass_lag(500e3, cutoff(code, **stand_in), lag=lag) > 90 - offset]
    return max(kept, default=0)


def test_lowpass_trim_lands_within_half_a_step_of_500khz(space):
    # The reference lags half a step less than the cutoff, so 501.5 kHz (code 15) is kept
    # and 509.5 kHz is not. Without the offset the search would stop at code 14.
    assert lowpass_code() == 15 and lowpass_code(offset=0) == 14
    figures, log, code = space.run("lowpass_trim", "fake_f_low=853k")
    assert not failed(log, code), log[-2000:]
    near(figures, "code", 15, 0)
    near(figures, "cutoff_khz", cutoff(15) / 1e3, 0.3)
    near(figures, "cutoff_error_pct", 100 * (cutoff(15) / 500e3 - 1), 0.05)
    assert abs(figures["cutoff_khz"] - 500) < (cutoff(16) - cutoff(15)) / 2e3, figures["cutoff_khz"]
    # Butterworth: the -3 dB point is the cutoff
    near(figures, "f3db_khz", cutoff(15) / 1e3, 0.3)
    near(figures, "q_value", 0.7071, 0.002)
    near(figures, "q_error_pct", 0, 0.3)
    nominal = int(nominal_constant("lowpass_code_nominal"))
    near(figures, "untrimmed_pct", 100 * (cutoff(nominal) / 500e3 - 1), 0.05)


def test_lowpass_trim_reads_q_of_a_known_biquad(space):
    # At Q = 1 the gain at the cutoff is 1 and the -3 dB point lies 1.272 times above it.
    figures, log, code = space.run("lowpass_trim", "fake_f_low=850k fake_lp_q=1")
    assert not failed(log, code), log[-2000:]
    near(figures, "code", 15, 0)
    near(figures, "q_value", 1, 0.003)
    near(figures, "q_error_pct", 100 * (1 / 0.7071 - 1), 0.4)
    near(figures, "f3db_khz", math.sqrt(0.5 + math.sqrt(1.25)) * cutoff(15, 850e3) / 1e3, 0.5)


def test_lowpass_trim_prints_the_phase_at_the_cutoff(space):
    # A lag of 50 ns at the output takes 9 degrees at 500 kHz, so the cutoff, where out lags
    # 90 degrees in all, lies well under the biquad's own, and out reads 270 degrees there.
    lag = 50e-9
    expected = lowpass_code(lag=lag)
    assert expected != lowpass_code(), expected
    figures, log, code = space.run("lowpass_trim", f"fake_f_low=853k fake_lag={lag}")
    assert not failed(log, code), log[-2000:]
    near(figures, "code", expected, 0)
    low, high = 0.5 * cutoff(expected), cutoff(expected)
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if lowpass_lag(middle, cutoff(expected), lag=lag) < 90 else (low, middle)
    near(figures, "cutoff_khz", low / 1e3, 0.003 * low / 1e3)
    assert figures["cutoff_khz"] < 0.95 * cutoff(expected) / 1e3, figures
    near(figures, "phase_at_cutoff_deg", 270, 0.1)
    near(figures, "tone_phase_at_cutoff_deg", 270, 0.3)


def test_lowpass_sweep_finds_the_largest_step_late_and_early(space):
    for jump_code in (16, 3):
        figures, log, code = space.run("lowpass_sweep", f"fake_f_low=853k fake_jump_code={jump_code}")
        assert not failed(log, code), log[-2000:]
        steps = [100 * (cutoff(k + 1, jump_code=jump_code) / cutoff(k, jump_code=jump_code) - 1) for k in range(31)]
        near(figures, "step_max_pct", max(steps), 0.02)
        near(figures, "f_low_khz", cutoff(0, jump_code=jump_code) / 1e3, 0.3)
        near(figures, "f_high_khz", cutoff(31, jump_code=jump_code) / 1e3, 0.3)


def test_lowpass_peaking_stopband_and_distortion(space):
    # Q = 1 peaks by Q / sqrt(1 - 1 / 4 Q^2), 1.25 dB, and Q = 0.7071 not at all
    for q, peaking in ((1, 20 * math.log10(1 / math.sqrt(0.75))), (0.7071, 0)):
        figures, log, code = space.run("lowpass", f"fake_f_low=853k fake_lp_q={q}")
        assert not failed(log, code), log[-2000:]
        near(figures, "peaking_db", peaking, 0.01)
        x = 2e6 / cutoff(int(figures["code"]))
        near(figures, "stopband_db", 10 * math.log10((1 - x * x) ** 2 + (x / q) ** 2), 0.05)

    # 50 mV peak at out through known second and third order terms, as for the bandpass
    figures, log, code = space.run("lowpass", "fake_f_low=853k fake_k2=0.2 fake_k3=8")
    assert not failed(log, code), log[-2000:]
    amplitude = 0.05
    distortion = math.hypot(0.2 * amplitude**2 / 2, 8 * amplitude**3 / 4)
    fundamental = amplitude + 6 * amplitude**3 / 4
    near(figures, "tone_thd_dbc", 20 * math.log10(distortion / fundamental), 0.2)
    near(figures, "hd2_out_dbc", 20 * math.log10(0.2 * amplitude**2 / 2 / fundamental), 0.2)


def test_lowpass_noise_of_a_known_resistor(space):
    figures, log, code = space.run("lowpass_noise", "fake_f_low=853k fake_rnoise=99k")
    assert not failed(log, code), log[-2000:]
    # source 1 kOhm and 99 kOhm in series, 490 kHz wide, at 27 C
    near(figures, "vn_in_uv", 1e6 * math.sqrt(4 * 1.380649e-23 * 300.15 * 100e3 * 490e3), 0.15)


def test_lowpass_drift_hot_and_cold(space):
    # The deck trims at 27 C even under a header at -20 C, as signoff writes it at ss.
    # Trimmed at -20 C, the cold case would read 4.9 and 2.1 %.
    at_minus_20 = lambda text: text.replace("\n", "\n.temp -20\n", 1)
    figures, log, code = space.run("lowpass_drift", "fake_f_low=853k fake_tc_hot=-1m", at_minus_20)
    assert not failed(log, code), log[-2000:]
    near(figures, "drift_pct", 5.8, 0.02)
    near(figures, "drift_cold_pct", 0, 0.01)
    figures, log, code = space.run("lowpass_drift", "fake_f_low=853k fake_tc_cold=1m", at_minus_20)
    assert not failed(log, code), log[-2000:]
    near(figures, "drift_pct", 4.7, 0.02)
    near(figures, "drift_cold_pct", 6.7, 0.02)


def test_mode_change_takes_the_slower_change_in_both_orders(space):
    # out steps by 0.2 V into lowpass and back, so each change settles to 10 mV in tau ln 20.
    # The lowpass cutoff is 0.45 of the centre, so the two searches find different codes.
    expected_code = lowpass_code(ratio=0.45)
    assert expected_code == 25, expected_code
    for tau_on, tau_off in ((10e-6, 3e-6), (3e-6, 10e-6)):
        figures, log, code = space.run("mode_change", f"fake_f_low=853k fake_lp_ratio=0.45 fake_lp_level=0.2 "
                                                      f"fake_lp_tau_on={tau_on} fake_lp_tau_off={tau_off}")
        assert not failed(log, code), log[-2000:]
        near(figures, "bandpass_code", 15, 0)
        near(figures, "lowpass_code", expected_code, 0)
        near(figures, "out_lowpass_v", figures["out_bandpass_v"] + 0.2, 0.001)
        near(figures, "out_back_v", figures["out_bandpass_v"], 0.001)
        near(figures, "settle_lowpass_us", 1e6 * tau_on * math.log(20), 0.1)
        near(figures, "settle_bandpass_us", 1e6 * tau_off * math.log(20), 0.1)
        near(figures, "settle_us", 1e6 * max(tau_on, tau_off) * math.log(20), 0.1)


def test_mode_change_that_never_settles_prints_no_time(space):
    # With a time constant of 1 ms, out is still 180 mV short of its lowpass level after 100 us.
    figures, log, code = space.run("mode_change", "fake_f_low=853k fake_lp_level=0.2 fake_lp_tau_on=1m")
    assert not failed(log, code), log[-2000:]
    assert "out_lowpass_v" in figures and "settle_us" not in figures and "settle_lowpass_us" not in figures, figures


def test_settling_of_known_steps_in_both_orders(_space):
    # A first-order step enters 1 % of its final value tau ln(100) after its edge: 9.21 us at 2 us and 2.30 us at
    # 0.5 us. The start-up bench keeps the worse of its two ramps, whichever comes first.
    for extra in ("", ".param first_tau=0.5u second_tau=2u"):
        figures, log, code = run_case("settle_known.sp", extra)
        assert not failed(log, code), log[-2000:]
        near(figures, "settle_us", 2 * math.log(100), 0.01)
    figures, log, code = run_case("settle_known.sp", ".param first_tau=1u second_tau=0.5u")
    near(figures, "settle_us", math.log(100), 0.01)


def test_settling_inside_the_band_from_the_start_reads_zero(_space):
    figures, log, code = run_case("settle_known.sp", edit=lambda text: text.replace("start_time = 10u", "start_time = 150u"))
    assert not failed(log, code), log[-2000:]
    near(figures, "settle_us", 0, 1e-9)


def test_settling_that_never_comes_prints_no_time(_space):
    # 50 mV of ringing on a final value of 1 V never stays within 1 %; a missing vector stops the run
    figures, log, code = run_case("settle_known.sp", ".param ringing_amp=0.05")
    assert not failed(log, code), log[-2000:]
    assert "settle_us" not in figures and "not settled" in log, figures
    figures, log, code = run_case("settle_known.sp", edit=lambda text: text.replace("v($node)", "v(missing)"))
    assert failed(log, code) and "settle_us" not in figures, figures


def test_lowpass_sweep_fails_without_its_include(space):
    figures, log, code = space.run("lowpass_sweep", "", lambda text: text.replace(".include lowpass_cutoff.inc", ".include cutoff_missing.inc"))
    assert failed(log, code) or "step_max_pct" not in figures


def test_loop_margin_of_a_two_pole_loop(_space):
    figures, log, code = run_case("loop_two_pole.sp")
    assert not failed(log, code), log[-2000:]
    near(figures, "phase_margin", 38.76, 0.2)


def test_loop_margin_at_the_highest_of_two_crossings(_space):
    figures, log, code = run_case("loop_two_crossings.sp")
    assert not failed(log, code), log[-2000:]
    near(figures, "phase_margin", 39.52, 0.2)


def test_loop_margin_of_a_sign_swapped_loop(_space):
    # the two-crossing loop with its sign swapped is positive feedback
    expected = margin(lambda s: -1e-4 * s / ((1 + s / pole(100e3)) * (1 + s / pole(1e6)) * (1 + s / pole(30e6))))
    assert expected < 45
    figures, log, code = run_case("loop_two_crossings.sp", ".param loop_sign=-1")
    assert not failed(log, code), log[-2000:]
    near(figures, "phase_margin", expected, 0.2)
    assert figures["phase_margin"] < 45


def test_loop_margin_of_an_unstable_loop(_space):
    expected = margin(lambda s: 100 / (1 + s / pole(1e6)) ** 3)
    assert abs(expected + 52.7) < 0.1, expected
    figures, log, code = run_case("loop_three_pole.sp")
    assert not failed(log, code), log[-2000:]
    near(figures, "phase_margin", expected, 0.3)


def test_loop_margin_needs_a_crossing(_space):
    figures, log, code = run_case("loop_two_pole.sp", ".param loop_a0=0.5")
    assert failed(log, code) and "phase_margin" not in figures, "a loop below unity gain printed a margin"
    figures, log, code = run_case("loop_two_pole.sp", edit=lambda text: text.replace("v(return)", "v(retrun)"))
    assert failed(log, code) and "phase_margin" not in figures, "a loop on a missing node printed a margin"
    second = "print phase_margin\nlet loop_gain = 1e-4*loop_gain\n.include ../../benches/loop_margin.inc\nprint phase_margin\n"
    figures, log, code = run_case("loop_two_pole.sp", edit=lambda text: text.replace("print phase_margin\n", second))
    assert failed(log, code) and len(re.findall(r"(?m)^phase_margin\s*=", log)) == 1, "a second loop kept the first one's margin"


def pole(hertz):
    return 2 * math.pi * hertz


def margin(response):
    """Phase margin of a return ratio at its highest unity crossing, folded as loop_margin.inc does."""
    frequencies = [10 ** (2 + n / 1000) for n in range(8001)]
    above = [f for f in frequencies if abs(response(2j * math.pi * f)) >= 1]
    low, high = max(above), max(above) * 10 ** 0.001
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(response(2j * math.pi * middle)) >= 1 else (low, middle)
    phase = math.degrees(cmath.phase(response(2j * math.pi * low)))
    return 180 + phase + 360 * math.floor(-phase / 360)


def run_stability(extra=""):
    """The stability bench on the stand-in open cells, with EXTRA lines after them."""
    folder = Path(tempfile.mkdtemp(prefix="alfit_stability_"))
    try:
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "run.sp").write_text(f"* stability bench on stand-in cells\n.param vdd=1.8\n"
                                       f".include {CASES / 'fake_stability_cells.spice'}\n{extra}\n"
                                       f".include {ROOT / 'netlist' / 'alfit_wires.spice'}\n"
                                       f".include {ROOT / 'benches' / 'stability.sp'}\n")
        return run_ngspice(folder / "run.sp", folder)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def stand_in_buffer_margin(slope, code, copy=4e-12):
    gain = 1000 * (1 + slope * (code - 14))
    return margin(lambda s: gain / ((1 + s * 1e3 * 15.9e-9) * (1 + s * 1e3 * (4e-12 + copy))))


def test_stability_keeps_the_shunt_gate_load_and_the_worst_code(_space):
    # The buffer's loop is measured with the copy of the gate (4 pF here) tied to x, at codes 0, 14 and 31, and the
    # worst is kept whichever end it lies at. Without the copy the stand-in would read 10.8 degrees more.
    assert stand_in_buffer_margin(0, 14, 0) - stand_in_buffer_margin(0, 14) > 10
    one_pole = margin(lambda s: 100 / (1 + s * 1e3 * 1.59e-9))
    for slope, worst in ((0.02, 31), (-0.02, 0)):
        figures, log, code = run_stability(f".param fake_gain_slope={slope}")
        assert not failed(log, code), log[-2000:]
        for prefix in ("", "lowpass_"):
            for trial in (0, 14, 31):
                near(figures, f"{prefix}buffer_pm_code{trial}_deg", stand_in_buffer_margin(slope, trial), 0.2)
            near(figures, f"{prefix}buffer_pm_deg", stand_in_buffer_margin(slope, worst), 0.2)
            near(figures, f"{prefix}follower_pm_deg", one_pole, 0.2)
            near(figures, f"{prefix}replica_pm_deg", one_pole, 0.2)


def run_case(name, extra="", edit=None):
    folder = Path(tempfile.mkdtemp(prefix="alfit_case_"))
    try:
        (folder / ".spiceinit").write_text(SPICEINIT)
        text = (CASES / name).read_text()
        if edit:
            text = edit(text)
        text = text.replace("../../benches/", f"{ROOT}/benches/")
        if extra:
            text = text.replace("\n.control", f"\n{extra}\n.control", 1)
        (folder / name).write_text(text)
        return run_ngspice(folder / name, folder)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def test_open_loop_moves_one_gate(_space):
    sys.path.insert(0, str(ROOT / "scripts"))
    from open_loop import open_loop
    text = (CASES / "open_loop_cell.spice").read_text()
    opened = open_loop(text, "follower", "Xshunt", 2)
    assert opened.split("\n")[0] == ".subckt follower_open vdd vss in out loop_drive loop_gate", opened
    assert "Xshunt out loop_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1" in opened, opened
    assert "Xfollow loop_drive in out vss" in opened
    assert "Xsource loop_drive bias vdd vdd" in opened
    assert "Xzero loop_drive xz vss" in opened and "Cxz xz vss" in opened
    at_port = open_loop(text, "follower", "Xfollow", 2)
    assert at_port.split("\n")[0] == ".subckt follower_open vdd vss in out loop_gate", at_port
    assert "Xfollow x loop_gate out vss" in at_port
    # the kept load: a copy of the shunt with its gate and drain on ports of their own, nothing else moved
    kept = open_loop(text, "follower", "Xshunt", 2, keep_load=True)
    assert kept.split("\n")[0] == ".subckt follower_open vdd vss in out loop_drive loop_gate loop_copy loop_load", kept
    assert "Xshunt out loop_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1" in kept, kept
    assert "Xshunt_load loop_load loop_copy vss vss sky130_fd_pr__nfet_01v8 w=16 l=1" in kept, kept
    assert kept.replace("\nXshunt_load loop_load loop_copy vss vss sky130_fd_pr__nfet_01v8 w=16 l=1", "") \
        .replace(" loop_copy loop_load\n", "\n", 1) == opened, kept
    try:
        open_loop(text, "follower", "Xshunt", 1, keep_load=True)
    except ValueError:
        pass
    else:
        raise AssertionError("a load copy was made of a device broken at its first node")


def test_open_loop_moves_several_gates_together(_space):
    sys.path.insert(0, str(ROOT / "scripts"))
    from open_loop import open_loop
    text = (CASES / "open_loop_mirror.spice").read_text()
    at_port = open_loop(text, "mirror", ["Xunit1", "Xunit2"], 2)
    assert at_port.split("\n")[0] == ".subckt mirror_open vdd vss in out loop_gate", at_port
    assert "Xunit1 mid loop_gate vss vss" in at_port and "Xunit2 mid loop_gate vss vss" in at_port, at_port
    assert "Xdiode in in vss vss" in at_port
    inner = open_loop(text, "mirror", ["Xpunit2", "Xpunit1"], 2)
    assert inner.split("\n")[0] == ".subckt mirror_open vdd vss in out loop_drive loop_gate", inner
    assert "Xpunit1 out loop_gate vdd vdd" in inner and "Xpunit2 out loop_gate vdd vdd" in inner, inner
    assert "Xpdiode loop_drive loop_drive vdd vdd" in inner and "Xunit1 loop_drive in vss vss" in inner, inner
    kept = open_loop(text, "mirror", ["Xpunit2", "Xpunit1"], 2, keep_load=True)
    copies = re.findall(r"(?m)^(Xpunit\d_load) loop_load loop_copy vdd vdd ", kept)
    assert sorted(copies) == ["Xpunit1_load", "Xpunit2_load"], kept


def test_open_loop_refuses_garbled_input(_space):
    sys.path.insert(0, str(ROOT / "scripts"))
    from open_loop import open_loop
    text = (CASES / "open_loop_cell.spice").read_text()
    for cell, device, index in (("nothing", "Xshunt", 2), ("follower", "Xmissing", 2), ("follower", "Xshunt", 9)):
        try:
            open_loop(text, cell, device, index)
        except ValueError:
            continue
        raise AssertionError(f"open_loop took {cell} {device} {index}")
    mirror = (CASES / "open_loop_mirror.spice").read_text()
    for devices in (["Xunit1", "Xpunit1"], ["Xunit1", "Xunit1"], ["Xunit1", "Xmissing"], []):
        try:
            open_loop(mirror, "mirror", devices, 2)
        except ValueError:
            continue
        raise AssertionError(f"open_loop took mirror {devices}")
    try:
        open_loop(text.replace(".ends follower", ""), "follower", "Xshunt", 2)
    except ValueError:
        return
    raise AssertionError("open_loop took a subcircuit with no .ends")


def test_open_loop_finds_the_gates_of_a_flat_cell(_space):
    sys.path.insert(0, str(ROOT / "scripts"))
    from open_loop import gates_between, open_loop
    text = (CASES / "open_loop_flat.spice").read_text()
    assert gates_between(text, "core", "vo", "xota1_sn") == ["X0", "X1"]
    assert gates_between(text, "core", "vo", "xota2_sn") == ["X2"]
    opened = open_loop(text, "core", gates_between(text, "core", "vo", "xota1_sn"), 2)
    assert opened.split("\n")[0] == ".subckt core_open vdd vss in1 in2 vo v1 loop_gate", opened
    assert "X0 xota1_sn loop_gate vo vss" in opened and "X1 vo loop_gate xota1_sn vss" in opened, opened
    assert "X2 xota2_sn vo v1 vss" in opened, opened
    for gate, terminal in (("vo", "xota3_sn"), ("in1", "xota2_sn"), ("xota1_sn", "vo")):
        try:
            gates_between(text, "core", gate, terminal)
        except ValueError:
            continue
        raise AssertionError(f"gates_between found devices between {gate} and {terminal}")


def test_noise_parts_by_block(_space):
    # 40, 24 and 18 uV in quadrature make 50 uV, the total in the file.
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_parts.py"), str(CASES / "noise_parts_known.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    near(figures, "vn_ota_uv", 40, 0.001)
    near(figures, "vn_bias_uv", 24, 0.001)
    near(figures, "vn_vcm_uv", 18, 0.001)
    near(figures, "vn_dac_uv", 0, 0.001)


def test_noise_parts_refuse_a_wrong_sum_or_no_total(_space):
    text = (CASES / "noise_parts_known.txt").read_text()
    folder = Path(tempfile.mkdtemp(prefix="alfit_noise_"))
    try:
        for name, garbled in (("sum", text.replace("inoise_total = 5.0", "inoise_total = 6.0")),
                              ("total", "\n".join(line for line in text.splitlines() if not line.startswith("inoise_total ="))),
                              ("empty", "")):
            (folder / name).write_text(garbled)
            done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_parts.py"), str(folder / name)],
                                  capture_output=True, text=True)
            assert done.returncode != 0 and "vn_ota_uv" not in done.stdout, f"noise_parts took the {name} case"
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_parts.py"), str(folder / "missing")],
                              capture_output=True, text=True)
        assert done.returncode != 0
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def run_core_nodes(netlist):
    folder = Path(tempfile.mkdtemp(prefix="alfit_core_nodes_"))
    try:
        (folder / "header.spice").write_text(".param vdd=1.8\n")
        (folder / ".spiceinit").write_text(SPICEINIT)
        shutil.copy(netlist, folder / "cells.spice")
        env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                   SIGNOFF_HEADER=str(folder / "header.spice"), SPICE_USERINIT_DIR=str(folder))
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "core_nodes.py")], capture_output=True,
                              text=True, timeout=600, env=env)
        return {name.lower(): float(value) for name, value in FIGURE.findall(done.stdout)}, done
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def test_core_nodes_of_known_nodes(_space):
    figures, done = run_core_nodes(CASES / "fake_core_nodes.spice")
    assert done.returncode == 0, done.stdout + done.stderr
    # 16 and 4 units of 0.89888 pF and a 0.392 pF balancing unit on v1; v1 and vo also carry their 15 fF wires
    # of netlist/alfit_wires.spice, vo 0.1 pF to vcm. An idle group of units adds its 10 fF plate in series,
    # and a group that is switched in joins through 1 Ohm, whose loss at 1 MHz is (w C)^2 1 Ohm: in bandpass
    # the 20 units on b2 are idle, and in lowpass the 5 units on b1.
    unit = 21.2 * 21.2 * 2e-3
    fixed_v1 = 11 * unit + 0.5 + 0.392 + 0.015
    idle = lambda count: 1 / (1 / (count * unit) + 1 / 0.01)
    loss = lambda count: (2 * math.pi * 1e6 * count * unit * 1e-12) ** 2 * 1e6
    for mode, net, picofarads, microsiemens in (("", "v1", fixed_v1 + 5 * unit, 0.05 + loss(5)),
                                                ("", "v2", 4 * unit + 0.2 + idle(20), 1),
                                                ("", "vo", 0.465, 50), ("lowpass_", "v1", fixed_v1 + idle(5), 0.05),
                                                ("lowpass_", "v2", 24 * unit + 0.2, 1 + loss(20)),
                                                ("lowpass_", "vo", 0.465, 50)):
        near(figures, f"{mode}c_{net}_pf", picofarads, 0.002 * picofarads)
        near(figures, f"{mode}g_{net}_us", microsiemens, 0.002 * microsiemens)
    for pin, microsiemens, seconds in (("2_inn", 40, 1e-9), ("3_inp", 50, 2e-9), ("3_inn", 50, 2e-9),
                                       ("4_inp", 60, 3e-9), ("4_inn", 60, 3e-9)):
        late = microsiemens / (1 + 2j * math.pi * 1e6 * seconds)
        near(figures, f"g_ota{pin}_us", abs(late), 0.001 * microsiemens)
        near(figures, f"phase_ota{pin}_deg", math.degrees(cmath.phase(late)), 0.01)
    # vcm behind 100 kOhm with 5 pF and its 25 fF wire, 0.1 pF from vo
    w = 2 * math.pi * 1e6
    share = 1j * w * 100e3 * 0.1e-12 / (1 + 1j * w * 100e3 * (0.1e-12 + 5.025e-12))
    near(figures, "vcm_share", abs(share), 0.001 * abs(share))
    near(figures, "vcm_share_deg", math.degrees(cmath.phase(share)), 0.05)


def test_core_nodes_refuse_a_core_without_the_nets(_space):
    text = (CASES / "fake_core_nodes.spice").read_text()
    folder = Path(tempfile.mkdtemp(prefix="alfit_core_nodes_case_"))
    try:
        for broken in (text.replace("v2", "w2"), text.replace("alfit_core ", "other_core "),
                       text.replace("vbn v1 lowpass", "vbn v1 lowpass v2")):
            (folder / "broken.spice").write_text(broken)
            figures, done = run_core_nodes(folder / "broken.spice")
            assert done.returncode != 0 and not figures, done.stdout
    finally:
        shutil.rmtree(folder, ignore_errors=True)


sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402


class ModelBenchCase:
    """A run folder and the environment that signoff gives the model bench, on the stand-in blocks."""

    def __enter__(self):
        self.folder = Path(tempfile.mkdtemp(prefix="alfit_model_bench_"))
        (self.folder / "header.spice").write_text(".param vdd=1.8\n")
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.netlist = self.folder / "cells.spice"
        shutil.copy(CASES / "fake_core_nodes.spice", self.netlist)
        self.saved = dict(os.environ)
        os.environ.update(SIGNOFF_DIR=str(self.folder), SIGNOFF_NETLIST=str(self.netlist), SIGNOFF_VDD="1.8",
                          SIGNOFF_HEADER=str(self.folder / "header.spice"), SPICE_USERINIT_DIR=str(self.folder))
        return self

    def simulate(self, deck, cells="", required=()):
        return model_bench.simulate(self.folder, deck.split(".")[0], deck, self.netlist, cells, required)

    def __exit__(self, *exception):
        os.environ.clear()
        os.environ.update(self.saved)
        shutil.rmtree(self.folder, ignore_errors=True)


def test_model_bench_reads_a_known_ota(_space):
    with ModelBenchCase() as case:
        figures = case.simulate("ota.sp")
    for code in (0, 14, 31):
        near(figures, f"g_code{code}_us", 40, 0.04)
        near(figures, f"a2_code{code}_per_v", 0.5, 0.005)
        near(figures, f"a3_code{code}_per_v2", -6, 0.06)
        near(figures, f"vcm_code{code}_v", 0.9, 0.001)


def test_model_bench_reads_a_known_buffer(_space):
    with ModelBenchCase() as case:
        figures = case.simulate("model_buffer.sp")
    for prefix in ("", "lowpass_"):
        near(figures, f"{prefix}buffer_gain", 0.8, 0.001)
        near(figures, f"{prefix}buffer_offset", -0.5, 0.001)
        near(figures, f"{prefix}buffer_phase_deg", -math.degrees(math.atan(0.1)), 0.01)


def test_model_bench_takes_the_mim_units_out(_space):
    # In bandpass the 16 units on v1 and the 4 from v2 to vss go, and the 20 on b2 stay as an idle load. In
    # lowpass the 11 units from v1 to vss and all 24 on v2 go, and the 5 on b1 stay. The mode's run of the
    # core-node bench then sees only the parasitics, the balancing unit and the idle units in series with
    # their 10 fF plates.
    idle = lambda count: 1 / (1 / (count * 21.2 * 21.2 * 2e-3) + 1 / 0.01)
    with ModelBenchCase() as case:
        for mode, prefix, counts, kept_units, c_v1, c_v2 in (
                ("bandpass", "", {"v1": 16, "v2": 4}, 20, 0.5 + 0.392 + 0.015, 0.2 + idle(20)),
                ("lowpass", "lowpass_", {"v1": 11, "v2": 24}, 5, 0.5 + 0.392 + 0.015 + idle(5), 0.2)):
            cell, units = model_bench.without_mim(case.netlist.read_text(), mode)
            assert units == counts, (mode, units)
            assert re.search(r"(?m)^\.subckt alfit_core_nodes vdd vss in1 in2 in3 vo vbn v1 lowpass v2$", cell), cell
            kept = re.findall(r"(?m)^X\S+ v[12] \S+ sky130_fd_pr__cap_mim_m3_1 .*$", cell)
            assert "Xbalance v1 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14" in kept, kept
            assert len(kept) == 1 + kept_units, (mode, kept)
            figures = case.simulate("core_nodes.sp", f"{cell}\n.control\nset modes = {mode}\n.endc\n")
            assert not any(name.startswith("lowpass_" if mode == "bandpass" else "c_") for name in figures), figures
            near(figures, f"{prefix}c_v1_pf", c_v1, 0.001)
            near(figures, f"{prefix}c_v2_pf", c_v2, 0.001)
            near(figures, f"{prefix}c_vo_pf", 0.465, 0.001)
    bare = re.sub(r"(?m)^Xc\d_\d+ .*$", "", (CASES / "fake_core_nodes.spice").read_text())
    for text in (bare, bare.replace("alfit_core", "other_core")):
        try:
            model_bench.without_mim(text)
        except (model_bench.BenchError, ValueError):
            continue
        raise AssertionError("a core without MIM units was taken")


def test_model_bench_reads_the_unit_size(_space):
    assert model_bench.unit_size() == model_bench.sizes(["w=21.2", "l=21.2"])
    folder = Path(tempfile.mkdtemp(prefix="alfit_unit_size_"))
    saved = model_bench.ROOT
    try:
        (folder / "benches").mkdir()
        model_bench.ROOT = folder
        for deck in ("* no unit\n.end\n", "Xunit top 0 sky130_fd_pr__cap_mim_m3_1 w=22\n"):
            (folder / "benches" / "mim_unit.sp").write_text(deck)
            try:
                model_bench.unit_size()
            except model_bench.BenchError:
                continue
            raise AssertionError(f"a unit was read from {deck!r}")
    finally:
        model_bench.ROOT = saved
        shutil.rmtree(folder, ignore_errors=True)


def known_figures():
    """Block bench figures with known parameters; the lowpass ones differ from the bandpass ones in every key."""
    ota = {f"{kind}_code{code}_{unit}": value for code in range(32)
           for kind, unit, value in (("g", "us", 40 + code), ("a2", "per_v", 0.5), ("a3", "per_v2", -6),
                                     ("vcm", "v", 0.9 + 0.001 * code))}
    nodes = {"c_v1_pf": 0.5, "c_v2_pf": 0.2, "c_vo_pf": 0.4, "g_v1_us": 0.05, "g_v2_us": 1, "g_vo_us": 56,
             "g_ota2_inn_us": 54, "phase_ota2_inn_deg": -0.36, "g_ota3_inp_us": 55, "phase_ota3_inp_deg": -0.72,
             "g_ota3_inn_us": 57, "phase_ota3_inn_deg": -1.08, "g_ota4_inp_us": 54, "phase_ota4_inp_deg": -1.08,
             "g_ota4_inn_us": 54, "phase_ota4_inn_deg": -0.36, "vcm_share": 0.026, "vcm_share_deg": 1.2}
    buffer = {"buffer_gain": 0.8, "buffer_offset": -0.5, "buffer_phase_deg": -math.degrees(math.atan(0.1))}
    lowpass_nodes = {"c_v1_pf": 0.7, "c_v2_pf": 0.3, "c_vo_pf": 0.35, "g_v1_us": 0.04, "g_v2_us": 2, "g_vo_us": 55,
                     "g_ota2_inn_us": 52, "phase_ota2_inn_deg": -0.72, "g_ota3_inp_us": 53, "phase_ota3_inp_deg": -0.36,
                     "g_ota3_inn_us": 53, "phase_ota3_inn_deg": -0.36, "g_ota4_inp_us": 51, "phase_ota4_inp_deg": -1.44,
                     "g_ota4_inn_us": 51, "phase_ota4_inn_deg": -1.44, "vcm_share": 0.02, "vcm_share_deg": 0.6}
    lowpass_buffer = {"buffer_gain": 0.9, "buffer_offset": -0.4, "buffer_phase_deg": -math.degrees(math.atan(0.05))}
    modes = {"bandpass": (nodes, buffer, 14), "lowpass": (lowpass_nodes, lowpass_buffer, 12)}
    return ota, {"unit_pf": 0.98}, modes


def test_model_parameters_of_known_figures(space):
    with ModelBenchCase() as case:
        path = case.folder / "known.params"
        path.write_text(model_bench.parameter_text("tt", *known_figures()))
        keys, rows = read_model_parameters(path)
        figures, log, code = run_model(model_build(space), "+mode=parameters", f"+alfit_params={path}")
    expected = {"vdd": 1.8, "c_unit": 0.98e-12, "c_v1_extra": 0.5e-12, "c_v2_extra": 0.2e-12, "c_vo": 0.4e-12,
                "g_v1": 0.05e-6, "g_v2": 1e-6, "g_vo_extra": 2e-6, "ota_scale2": 1, "ota_scale3": 56 / 54,
                "ota_scale4": 1, "ota_lag2": 1e-9, "ota_lag3": 2.5e-9, "ota_lag4": 2e-9,
                "vcm_share": 0.026 / math.cos(math.radians(1.2)), "vcm_pole_hz": 1e6 * math.tan(math.radians(1.2)),
                "code_nominal": 14, "buffer_gain": 0.8, "buffer_offset": -0.5, "buffer_pole_hz": 10e6,
                # lowpass, against g = 52 uS at its nominal code 12
                "lowpass_c_v1_extra": 0.7e-12, "lowpass_c_v2_extra": 0.3e-12, "lowpass_c_vo": 0.35e-12,
                "lowpass_g_v1": 0.04e-6, "lowpass_g_v2": 2e-6, "lowpass_g_vo_extra": 3e-6, "lowpass_ota_scale2": 1,
                "lowpass_ota_scale3": 53 / 52, "lowpass_ota_scale4": 51 / 52, "lowpass_ota_lag2": 2e-9,
                "lowpass_ota_lag3": 1e-9, "lowpass_ota_lag4": 4e-9,
                "lowpass_vcm_share": 0.02 / math.cos(math.radians(0.6)),
                "lowpass_vcm_pole_hz": 1e6 * math.tan(math.radians(0.6)), "lowpass_code_nominal": 12,
                "lowpass_buffer_gain": 0.9, "lowpass_buffer_offset": -0.4, "lowpass_buffer_pole_hz": 20e6}
    assert sorted(keys) == sorted(expected), sorted(set(keys) ^ set(expected))
    assert code == 0, log[-2000:]
    for name, value in expected.items():
        assert abs(keys[name] - value) <= 1e-4 * abs(value), f"{name} = {keys[name]}, expected {value}"
        near(figures, name, keys[name], 1e-9 * abs(value))
    assert rows[31] == [71e-6, 0.5, -6, 0.931], rows[31]
    assert sorted(rows) == list(range(32))


def test_model_parameters_refuse_a_wrong_sign(_space):
    for mode in ("bandpass", "lowpass"):
        for name, value in (("phase_ota3_inn_deg", 0.5), ("vcm_share_deg", -1.2), ("buffer_phase_deg", 1.0)):
            ota, unit, modes = known_figures()
            nodes, buffer, _code = modes[mode]
            (buffer if name in buffer else nodes)[name] = value
            with ModelBenchCase():
                try:
                    model_bench.parameter_text("tt", ota, unit, modes)
                except model_bench.BenchError as error:
                    assert mode != "lowpass" or "lowpass_" in str(error), error
                    continue
            raise AssertionError(f"{mode} {name} = {value} was taken")


def test_model_agreement_is_the_worst_code_in_both_orders(_space):
    macro = {0: 850e3, 14: 1000e3, 31: 1150e3}
    assert abs(model_bench.worst_pct({0: 867e3, 14: 990e3, 31: 1150e3}, macro) - 2.0) < 1e-9
    assert abs(model_bench.worst_pct({0: 850e3, 14: 1010e3, 31: 1173e3}, macro) - 2.0) < 1e-9
    try:
        model_bench.worst_pct({0: 850e3, 14: 1000e3}, macro)
    except model_bench.BenchError:
        return
    raise AssertionError("a missing code was taken")


def test_model_bench_takes_the_core_out_for_the_schematic(_space):
    # The macro on schematics keeps the handed-over bias, DAC, buffer and devices and loses only the core, so that
    # the core comes from netlist/; a netlist without a core is refused.
    with ModelBenchCase() as case:
        given = case.netlist.read_text()
        text = model_bench.schematic_macro(case.folder, case.netlist).read_text()
        kept = re.findall(r"(?m)^\.subckt (\S+)", text)
        assert kept == [cell for cell in re.findall(r"(?m)^\.subckt (\S+)", given) if cell != "alfit_core"], kept
        assert not re.search(r"(?m)^Xc1_1 ", text) and re.search(r"(?m)^Xc1_1 ", given), text
        assert len(text.splitlines()) == len(model_bench.logical_lines(given)) - 67, len(text.splitlines())
        case.netlist.write_text(re.sub(r"alfit_core\b", "other_core", given))
        try:
            model_bench.schematic_macro(case.folder, case.netlist)
        except model_bench.BenchError:
            return
    raise AssertionError("a netlist without a core was taken")


def test_model_bench_refuses_a_model_that_stops(_space):
    with ModelBenchCase() as case:
        build = model_bench.model_build(case.folder)
        try:
            model_bench.model_run(build, "centre_code14", case.folder / "missing.params", ["centre_code14_hz"],
                                  "+mode=centre", "+code=14")
        except model_bench.BenchError as error:
            assert "centre_code14_hz" in str(error), error
            return
    raise AssertionError("a model that stopped was taken")


def test_model_bench_refuses_a_missing_include(_space):
    with ModelBenchCase() as case:
        deck = case.folder / "broken.sp"
        deck.write_text("* broken\n.include not_there.inc\n.end\n")
        try:
            model_bench.inline(deck, set(), set())
        except model_bench.BenchError:
            return
    raise AssertionError("a missing include was taken")


def test_plot_response_of_known_files(_space):
    folder = Path(tempfile.mkdtemp(prefix="alfit_plot_"))
    command = [sys.executable, str(ROOT / "scripts" / "plot_response.py"), str(folder), str(folder / "response.png")]
    try:
        for code in (0, 14, 31):
            (folder / f"response_code{code}.txt").write_text(" 1.0e+05 -15.0\n 1.0e+06 10.0\n 1.0e+07 -17.0\n")
            (folder / f"response_lowpass_code{code}.txt").write_text(" 1.0e+05 -1.8\n 5.0e+05 -4.8\n 1.0e+07 -48.0\n")
        done = subprocess.run(command, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        assert (folder / "response.png").read_bytes().startswith(b"\x89PNG"), "no PNG was written"

        (folder / "response_lowpass_code31.txt").unlink()
        done = subprocess.run(command, capture_output=True, text=True)
        assert done.returncode != 0 and "response_lowpass_code31.txt" in done.stderr, done.stderr

        (folder / "response_lowpass_code31.txt").write_text("")
        done = subprocess.run(command, capture_output=True, text=True)
        assert done.returncode != 0 and "response_lowpass_code31.txt" in done.stderr, done.stderr

        (folder / "response_lowpass_code31.txt").write_text(" 1.0e+05 -1.8\n 5.0e+05 nan?\n")
        done = subprocess.run(command, capture_output=True, text=True)
        assert done.returncode != 0 and "response_lowpass_code31.txt:2" in done.stderr, done.stderr
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def test_record_table_of_known_logs(_space):
    folder = Path(tempfile.mkdtemp(prefix="alfit_records_"))
    try:
        (folder / "yield.log").write_text("dies = 10000\nyield_pct = 99.5\nuntrimmed_sigma_pct = 5.25\n"
                                          "trimmed_error_max_pct = 1.37\nedge_miss_dies = 3\n")
        (folder / "lowpass_yield.log").write_text("dies = 10000\nyield_pct = 98.25\nuntrimmed_sigma_pct = 5.5\n"
                                                  "trimmed_error_max_pct = 1.91\nedge_miss_dies = 7\n")
        (folder / "model_distortion.log").write_text("".join(
            f"out_{size}mvpp = {size * 0.9}\nhd3_{size}mvpp_dbc = {-70 + size / 10}\nthd_{size}mvpp_dbc = {-60 + size / 10}\n"
            for size in (20, 50, 100, 200, 400)))
        (folder / "distortion.log").write_text("out_50mvpp = 50.2\nhd3_50mvpp_dbc = -59.6\nthd_50mvpp_dbc = -49.7\n"
                                               "out_400mvpp = 330.1\nhd3_400mvpp_dbc = -24.1\nthd_400mvpp_dbc = -22.1\n")
        command = [sys.executable, str(ROOT / "scripts" / "record_table.py"), str(folder), str(folder / "records.md"),
                   "--command", "make records", "--yield-args", "+dies=10000", "--lowpass-yield-args", "+lowpass"]
        done = subprocess.run(command, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        text = (folder / "records.md").read_text()
        assert "| 10000 | 5.25 % | 99.50 % | 1.37 % | 3 |" in text, text
        assert "| 10000 | 5.50 % | 98.25 % | 1.91 % | 7 |" in text.split("## Lowpass trim yield")[1], text
        assert "| 400 | 360.0 | -30.0 | -20.0 | 330.1 | -24.1 | -22.1 |" in text, text
        assert "| 20 | 18.0 | -68.0 | -58.0 |  |  |  |" in text, text
        (folder / "lowpass_yield.log").write_text("dies = 10000\nyield_pct = 98.25\n")
        done = subprocess.run(command, capture_output=True, text=True)
        assert done.returncode != 0 and "lowpass_yield.log gives no untrimmed_sigma_pct" in done.stderr, done.stderr
        (folder / "lowpass_yield.log").unlink()
        done = subprocess.run(command, capture_output=True, text=True)
        assert done.returncode != 0 and "lowpass_yield.log" in done.stderr, done.stderr
        (folder / "lowpass_yield.log").write_text("dies = 1\nyield_pct = 1\nuntrimmed_sigma_pct = 1\n"
                                                  "trimmed_error_max_pct = 1\nedge_miss_dies = 0\n")
        (folder / "distortion.log").write_text("out_50mvpp = 50.2\nhd3_50mvpp_dbc = -59.6\n")
        done = subprocess.run(command, capture_output=True, text=True)
        assert done.returncode != 0 and "thd_50mvpp_dbc" in done.stderr, done.stderr
    finally:
        shutil.rmtree(folder, ignore_errors=True)


class CrossingCase:
    """A copy of tests/cases/crossings, whose runs can be edited before the table is made."""

    def __init__(self):
        self.folder = Path(tempfile.mkdtemp(prefix="alfit_crossings_"))
        shutil.copytree(CASES / "crossings", self.folder, dirs_exist_ok=True)

    def edit(self, name, old, new):
        path = self.folder / name
        text = path.read_text()
        assert old in text, f"{old!r} is not in {name}"
        path.write_text(text.replace(old, new))

    def table(self):
        """Run scripts/crossing_table.py; return (exit code, table or None, stderr)."""
        output = self.folder / "out" / "crossings.md"
        output.parent.mkdir(exist_ok=True)
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "crossing_table.py"), "crossings.toml", "runs",
                               "out/crossings.md", "--limits", "limits.toml", "--command", "make crossings",
                               "--seconds", "125"], cwd=self.folder, capture_output=True, text=True)
        return done.returncode, output.read_text() if output.exists() else None, done.stderr

    def close(self):
        shutil.rmtree(self.folder, ignore_errors=True)


def crossing_record(table, crossing, about):
    line = next(line for line in table.splitlines() if line.startswith(f"| {crossing} | ") and f" | {about} | " in line)
    return [cell.strip() for cell in line.strip("|").split("|")][3:]


def test_crossing_table_known_answer(_space):
    case = CrossingCase()
    try:
        code, table, errors = case.table()
        assert code == 0, errors
        assert table == (CASES / "crossings" / "expected.md").read_text(), table
    finally:
        case.close()


def test_crossing_table_marks_a_miss(_space):
    case = CrossingCase()
    try:
        case.edit("runs/cold/bandpass/spec/values.csv", "rejection,cold,13.1,", "rejection,cold,11.99996,")
        case.edit("runs/tt/trim_sweep/spec/values.csv", "trim_step,tt temp=27,1.32,", "trim_step,tt temp=27,1.50004,")
        code, table, errors = case.table()
        assert code == 0, errors
        assert crossing_record(table, "cold", "Rejection") == ["11.99996 dB", "at least 12 dB", "**missed**", "", ""]
        assert crossing_record(table, "tt", "Largest trim step") == [
            "1.50004 %", "at most 1.5 %", "**missed**", "at most 1.4 %", "**missed**"]
        assert "- Rejection, at least 12 dB: cold 11.99996 dB" in table, table
        assert "- Largest trim step, at most 1.5 %: tt 1.50004 %" in table, table
    finally:
        case.close()


def test_crossing_table_spread_in_both_orders(_space):
    for low, high in (("tt", "cold"), ("cold", "tt")):
        case = CrossingCase()
        try:
            case.edit(f"runs/{low}/bandpass/spec/values.csv", "17.44" if low == "tt" else "13.1", "12.5")
            case.edit(f"runs/{high}/bandpass/spec/values.csv", "17.44" if high == "tt" else "13.1", "19.25")
            code, table, errors = case.table()
            assert code == 0, errors
            assert f"| bandpass | Rejection | 12.5 dB at {low} | 19.25 dB at {high} |" in table, table
        finally:
            case.close()


def test_crossing_table_marks_a_run_that_failed(_space):
    breaks = {
        "missing": lambda case: (case.folder / "runs/cold/bandpass/spec/values.csv").unlink(),
        "empty": lambda case: (case.folder / "runs/cold/bandpass/spec/values.csv").write_text(""),
        "header": lambda case: case.edit("runs/cold/bandpass/spec/values.csv", "row,where", "row;where"),
        "number": lambda case: case.edit("runs/cold/bandpass/spec/values.csv", ",13.1,", ",thirteen,"),
        "fields": lambda case: case.edit("runs/cold/bandpass/spec/values.csv", ",schematic", ""),
        "crossing": lambda case: case.edit("runs/cold/bandpass/spec/values.csv", "rejection,cold", "rejection,tt"),
        "row": lambda case: case.edit("runs/cold/bandpass/spec/values.csv", "rejection,", "trimmed_code,"),
        "nan": lambda case: case.edit("runs/cold/bandpass/spec/values.csv", ",13.1,", ",nan,"),
        "unprinted": lambda case: case.edit("runs/cold/bandpass/spec/values.csv", "rejection,cold,13.1,dB,schematic\n", ""),
    }
    for name, damage in breaks.items():
        case = CrossingCase()
        try:
            damage(case)
            code, table, _errors = case.table()
            assert code == 1 and table is not None, f"{name}: exit {code}"
            assert crossing_record(table, "cold", "Rejection") == [
                "**failed to run**", "at least 12 dB", "**failed**", "", ""], f"{name}: {table}"
            assert crossing_record(table, "tt", "Rejection")[0] == "17.44 dB", f"{name}: {table}"
            assert "## Failed to run\n\n- bandpass at cold, " in table, f"{name}: {table}"
        finally:
            case.close()


def test_crossing_table_gives_the_reason_from_the_log(_space):
    case = CrossingCase()
    try:
        case.edit("runs/cold/bandpass/spec/values.csv", "rejection,cold,13.1,dB,schematic\n", "")
        (case.folder / "runs/cold/bandpass.log").write_text(
            "row rejection, not measured: at cold, ngspice: timestep too small\n")
        code, table, _errors = case.table()
        assert code == 1
        assert "- bandpass at cold, at cold, ngspice: timestep too small (Rejection)" in table, table
    finally:
        case.close()


def test_crossing_table_refuses_a_garbled_configuration(_space):
    breaks = {
        "toml": ("crossings.toml", "[[corner]]", "[[corner]"),
        "bench": ("crossings.toml", 'figure = "bandpass.rejection_db"', 'figure = "response.rejection_db"'),
        "corners": ("crossings.toml", 'corners = ["tt"]', 'corners = ["warm"]'),
        "at": ("crossings.toml", 'figure = "trim_sweep.step_max_pct"\nmax = 1.4\nunit = "%"\nat = {temp = 27}',
               'figure = "trim_sweep.step_max_pct"\nmax = 1.4\nunit = "%"'),
        "idle": ("crossings.toml", '[[bench]]\nname = "trim"', '[[bench]]\nname = "hd3"\ndeck = "benches/hd3.sp"\n\n[[bench]]\nname = "trim"'),
        "limits": ("limits.toml", "[[spec]]", "[spec]]"),
    }
    for name, (file, old, new) in breaks.items():
        case = CrossingCase()
        try:
            case.edit(file, old, new)
            code, table, _errors = case.table()
            assert code == 2 and table is None, f"crossing_table took the {name} case"
        finally:
            case.close()

MODEL_CASES = CASES / "model"


def icarus(folder, *sources):
    binary = folder / "alfit.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return binary


def model_build(space):
    """Icarus build of model/, made once for every test."""
    folder = space.folder / "model_build"
    if not (folder / "alfit.vvp").exists():
        folder.mkdir(exist_ok=True)
        icarus(folder, ROOT / "model" / "alfit.sv", ROOT / "model" / "alfit_tb.sv")
    return folder / "alfit.vvp"


def run_model(binary, *plusargs):
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    return {name.lower(): float(value) for name, value in FIGURE.findall(log)}, log, done.returncode


def two_at_a_time(function, cases):
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(function, cases))


# Known answers of tests/cases/model/ideal.params: C1 = 16 pF, C2 = 4 pF, centre 853 kHz + 10 kHz a code; in
# lowpass C1 = 11 pF and C2 = 24 pF.
def model_centre(code):
    return 853e3 + 10e3 * code


def model_cutoff(code):
    return model_centre(code) * 8 / math.sqrt(11 * 24)


def read_model_parameters(path):
    keys, rows = {}, {}
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if words and words[0] == "ota":
            rows[int(words[1])] = [float(word) for word in words[2:]]
        elif words:
            keys[words[0]] = float(words[1])
    return keys, rows


def linear_response(keys, rows, code, hertz, lowpass=False):
    """out/in of the model's node equations with linear OTAs, solved by hand in the frequency domain.

    The source rides on the vcm pin, so in = 1 + vcm, and vcm moves by a high-passed share of vo. In
    lowpass the node figures are the lowpass_ keys, C1 and C2 have 11 and 24 units, and out follows V1.
    """
    mode = {key: keys[("lowpass_" if lowpass else "") + key] for key in (
        "code_nominal", "c_v1_extra", "c_v2_extra", "c_vo", "g_v1", "g_v2", "g_vo_extra", "ota_scale2", "ota_scale3",
        "ota_scale4", "ota_lag2", "ota_lag3", "ota_lag4", "vcm_share", "vcm_pole_hz", "buffer_gain", "buffer_pole_hz")}
    units = (11, 24) if lowpass else (16, 4)
    s = 2j * math.pi * hertz
    g = rows[code][0]
    scale = g / rows[int(mode["code_nominal"])][0]
    late = {number: mode[f"ota_scale{number}"] * g / (1 + s * mode[f"ota_lag{number}"]) for number in (2, 3, 4)}
    share = mode["vcm_share"]
    if mode["vcm_pole_hz"] > 0:
        share *= s / (s + 2 * math.pi * mode["vcm_pole_hz"])
    node1 = (units[0] * keys["c_unit"] + mode["c_v1_extra"]) * s + mode["g_v1"] * scale
    node2 = (units[1] * keys["c_unit"] + mode["c_v2_extra"]) * s + mode["g_v2"] * scale
    node_o = mode["c_vo"] * s + g * (1 - share) + mode["g_vo_extra"] * scale
    # unknowns v1, v2 and vo
    matrix = [[node1, 0, late[2] * (1 - share)], [late[4], node2, -late[4] * share], [-late[3], late[3], node_o]]
    drive = [0, late[4], 0]
    nodes = solve3(matrix, drive)
    response = (nodes[0] if lowpass else nodes[2]) * mode["buffer_gain"]
    if mode["buffer_pole_hz"] > 0:
        response /= 1 + 1j * hertz / mode["buffer_pole_hz"]
    return response


def solve3(matrix, drive):
    """Cramer's rule for three complex equations."""
    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    whole = det(matrix)
    return [det([[drive[row] if col == k else matrix[row][col] for col in range(3)] for row in range(3)]) / whole
            for k in range(3)]


def linear_centre(keys, rows, code):
    """Centre and Q from the -3 dB points of linear_response, by golden section and bisection."""
    magnitude = lambda hertz: abs(linear_response(keys, rows, code, hertz))
    low, high = 2e5, 5e6
    for _ in range(200):
        first, second = low * (high / low) ** 0.382, low * (high / low) ** 0.618
        low, high = (low, second) if magnitude(first) > magnitude(second) else (first, high)
    peak = math.sqrt(low * high)
    edge = magnitude(peak) / math.sqrt(2)

    def crossing(inside, outside):
        for _ in range(200):
            middle = math.sqrt(inside * outside)
            inside, outside = (middle, outside) if magnitude(middle) > edge else (inside, middle)
        return math.sqrt(inside * outside)

    lower, upper = crossing(peak, peak / 3), crossing(peak, peak * 3)
    return math.sqrt(lower * upper), math.sqrt(lower * upper) / (upper - lower)


def linear_cutoff(keys, rows, code):
    """Where the lowpass response of linear_response lags by 90 degrees, by bisection."""
    lag = lambda hertz: -math.degrees(cmath.phase(linear_response(keys, rows, code, hertz, lowpass=True)))
    low, high = 2e5, 1.2e6
    assert lag(low) < 90 < lag(high)
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if lag(middle) < 90 else (low, middle)
    return math.sqrt(low * high)


class ModelDies:
    """The yield bench's generator: xorshift64 and Box-Muller, three draws a die."""

    def __init__(self, seed):
        self.state = (0x9E3779B97F4A7C15 ^ (seed & (2**64 - 1))) or 1
        for _ in range(16):
            self.uniform()

    def uniform(self):
        x = self.state
        x ^= (x << 13) & (2**64 - 1)
        x ^= x >> 7
        x ^= (x << 17) & (2**64 - 1)
        self.state = x
        return ((x >> 11) + 0.5) / 2**53

    def normal(self):
        first, second = self.uniform(), self.uniform()
        return math.sqrt(-2 * math.log(first)) * math.cos(2 * math.pi * second)

    def scales(self, sigma_mismatch, sigma_res, sigma_cap):
        mismatch, res, cap = (0.01 * sigma * self.normal() for sigma in (sigma_mismatch, sigma_res, sigma_cap))
        return (1 + mismatch) / (1 + res), 1 + cap


def test_model_check_passes_on_the_known_answer(space):
    figures, log, code = run_model(model_build(space), "+mode=check", f"+alfit_params={MODEL_CASES / 'ideal.params'}")
    assert code == 0 and "model check passed" in log, log[-2000:]
    near(figures, "centre_hz", model_centre(14), 1e-4 * model_centre(14))
    near(figures, "q", 2, 2e-4)
    near(figures, "centre_gain", -4, 4e-4)
    near(figures, "out_dc_v", 0.928 - 0.1, 1e-4)


def test_model_check_passes_on_the_known_lowpass_answer(space):
    # C1 = 11 pF and C2 = 24 pF, so the cutoff is 8/sqrt(264) of the bandpass centre, and out is -j Q there
    figures, log, code = run_model(model_build(space), "+mode=check", "+lowpass",
                                   f"+alfit_params={MODEL_CASES / 'ideal.params'}")
    assert code == 0 and "model check passed" in log, log[-2000:]
    near(figures, "centre_hz", model_cutoff(14), 1e-4 * model_cutoff(14))
    near(figures, "q", math.sqrt(11 / 24), 2e-4)
    near(figures, "centre_gain", 0, 1e-4)
    near(figures, "centre_gain_imag", -math.sqrt(11 / 24), 2e-4)
    near(figures, "out_dc_v", 0.928 - 0.1, 1e-4)


def test_model_check_fails_under_planted_faults(space):
    def check_with(patch):
        folder = Path(tempfile.mkdtemp(prefix="alfit_model_fault_"))
        try:
            shutil.copytree(ROOT / "model", folder / "model")
            done = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(ROOT / "tests" / "faults" / patch)],
                                  capture_output=True, text=True)
            assert done.returncode == 0, done.stdout + done.stderr
            binary = icarus(folder, folder / "model" / "alfit.sv", folder / "model" / "alfit_tb.sv")
            return [run_model(binary, "+mode=check", *mode, f"+alfit_params={MODEL_CASES / 'ideal.params'}")
                    for mode in ((), ("+lowpass",))]
        finally:
            shutil.rmtree(folder, ignore_errors=True)

    patches = ("model_swapped_sign.patch", "model_double_g.patch")
    for patch, runs in zip(patches, two_at_a_time(check_with, patches)):
        for mode, (_figures, log, code) in zip(("bandpass", "lowpass"), runs):
            assert code != 0 and "model check passed" not in log, f"{patch} in {mode}: {log[-2000:]}"
            assert "alfit_tb: " in log, f"{patch} did not fail in the check in {mode}: {log[-2000:]}"


def test_model_refuses_garbled_parameter_files(space):
    binary = model_build(space)
    assert not (MODEL_CASES / "missing_file.params").exists()
    for name, message in (("missing_key", r"missing_key\.params: key c_vo is missing"),
                          ("repeated_key", r"repeated_key\.params line 4: key c_unit is repeated"),
                          ("bad_number", r"bad_number\.params line 8: '0\.0\.1' is not a number"),
                          ("missing_lowpass_key", r"missing_lowpass_key\.params: key lowpass_buffer_gain is missing"),
                          ("code_32", r"code_32\.params line 73: code 32 is not 0 to 31"),
                          ("negative_c_unit", r"negative_c_unit\.params line 3: c_unit must be positive"),
                          ("missing_file", r"cannot open the parameter file .*missing_file\.params")):
        figures, log, code = run_model(binary, "+mode=centre", f"+alfit_params={MODEL_CASES / name}.params")
        assert code != 0 and not figures and re.search(message, log), f"{name}: {log[-1000:]}"


def check_model_search(space, flags, references, expected, target_hz, answer):
    """Run the model's search on the ideal file at each reference; it must choose EXPECTED and report ANSWER."""
    binary = model_build(space)
    name = "trim_cutoff_hz" if flags else "trim_centre_hz"
    results = two_at_a_time(lambda reference: run_model(binary, "+mode=search", *flags, f"+reference_deg={reference}",
                                                        f"+alfit_params={MODEL_CASES / 'ideal.params'}"), references)
    for chosen, (figures, log, code) in zip(expected, results):
        assert code == 0, log[-2000:]
        near(figures, "code", chosen, 0)
        near(figures, name, answer(chosen), 1e-4 * answer(chosen))
        near(figures, "trim_error_pct", 100 * abs(answer(chosen) / target_hz - 1), 0.01)


def test_model_search_lands_on_the_known_code(space):
    # The ideal file's phase at the centre is exactly 180 degrees. With the offset
    # the bit is kept below 1005.0 kHz, so code 15 (1003 kHz) is the answer, and
    # without it code 14 (993 kHz).
    references = (180 + nominal_constant("reference_offset_deg"), 180.0)
    expected = [max(code for code in range(32) if model_centre(code) < kept_below(reference)) for reference in references]
    assert expected == [15, 14], expected
    check_model_search(space, [], references, expected, 1e6, model_centre)


def test_model_lowpass_search_lands_on_the_known_code(space):
    # The ideal file lags by exactly 90 degrees at its cutoff. A reference of 270 degrees plus the offset keeps
    # the bit while the lag at 500 kHz is over 89.58 degrees, which code 16 (498.8 kHz) gives and code 17
    # (503.7 kHz) does not; a reference of 269 degrees keeps it only up to code 14 (488.9 kHz).
    references = (270 + nominal_constant("lowpass_offset_deg"), 269.0)
    q = math.sqrt(11 / 24)
    expected = [max(code for code in range(32) if lowpass_lag(500e3, model_cutoff(code), q) > 360 - reference)
                for reference in references]
    assert expected == [16, 14], expected
    check_model_search(space, ["+lowpass"], references, expected, 500e3, model_cutoff)


def test_model_centre_matches_the_linear_solution(space):
    # Every extra, conductance and the buffer pole of this file moves the centre, Q or phase,
    # so a wrong sign or factor on any of them misses.
    keys, rows = read_model_parameters(MODEL_CASES / "linear.params")
    centre, q = linear_centre(keys, rows, 14)
    figures, log, code = run_model(model_build(space), "+mode=centre", "+code=14",
                                   f"+alfit_params={MODEL_CASES / 'linear.params'}")
    assert code == 0, log[-2000:]
    # The testbench drives in from the vcm pin of the step before, which moves
    # this file's centre and Q by 1.5e-4 at the 1 ns step (0.4e-4 at 0.25 ns).
    near(figures, "centre_code14_hz", centre, 2.5e-4 * centre)
    near(figures, "q_code14", q, 2.5e-4 * q)
    response = linear_response(keys, rows, 14, figures["centre_code14_hz"])
    near(figures, "peak_gain_code14_db", 20 * math.log10(abs(response)), 0.01)
    near(figures, "phase_code14_deg", math.degrees(cmath.phase(response)) % 360, 0.05)


def test_model_cutoff_matches_the_linear_solution(space):
    # The lowpass keys of this file differ from the bandpass ones, so a model that took the wrong set, the wrong
    # counts or the wrong node for out misses.
    keys, rows = read_model_parameters(MODEL_CASES / "linear.params")
    cutoff = linear_cutoff(keys, rows, 14)
    figures, log, code = run_model(model_build(space), "+mode=centre", "+lowpass", "+code=14",
                                   f"+alfit_params={MODEL_CASES / 'linear.params'}")
    assert code == 0, log[-2000:]
    near(figures, "cutoff_code14_hz", cutoff, 2.5e-4 * cutoff)
    response = linear_response(keys, rows, 14, figures["cutoff_code14_hz"], lowpass=True)
    near(figures, "cutoff_gain_code14_db", 20 * math.log10(abs(response)), 0.01)


def test_model_yield_takes_the_worst_die_in_both_orders(space):
    # Only the capacitance spreads, by 0.1 %, so every die trims to code 14 (993 kHz) at a
    # reference of 180 degrees. Seed 1 draws its worst die first and seed 7 its worst last.
    binary = model_build(space)
    seeds = (1, 7)
    results = two_at_a_time(lambda seed: run_model(
        binary, "+mode=yield", f"+seed={seed}", "+dies=3", "+reference_deg=180", "+sigma_mismatch_pct=0",
        "+sigma_res_pct=0", "+sigma_cap_pct=0.1", "+print_dies", f"+alfit_params={MODEL_CASES / 'ideal.params'}"), seeds)
    for seed, worst, (figures, log, code) in zip(seeds, (0, 2), results):
        assert code == 0, log[-2000:]
        dies = ModelDies(seed)
        scales = [dies.scales(0, 0, 0.1) for _ in range(3)]
        errors = [100 * abs(model_centre(14) * g_scale / c_scale / 1e6 - 1) for g_scale, c_scale in scales]
        assert errors.index(max(errors)) == worst, errors
        for die, ((g_scale, c_scale), error) in enumerate(zip(scales, errors)):
            near(figures, f"die{die}_c_scale", c_scale, 1e-8)
            near(figures, f"die{die}_code", 14, 0)
            near(figures, f"die{die}_error_pct", error, 1e-3)
        near(figures, "trimmed_error_max_pct", max(errors), 1e-3)
        near(figures, "yield_pct", 100, 0)
        near(figures, "untrimmed_sigma_pct", statistics.stdev(100 * g / c for g, c in scales), 1e-3)
        near(figures, "edge_miss_dies", 0, 0)


def test_model_lowpass_yield_is_taken_against_500khz(space):
    # The same spread in lowpass: every die trims to code 16 (498.8 kHz), and its error is from 500 kHz.
    figures, log, code = run_model(
        model_build(space), "+mode=yield", "+lowpass", "+seed=1", "+dies=3",
        f"+reference_deg={270 + nominal_constant('lowpass_offset_deg')}", "+sigma_mismatch_pct=0", "+sigma_res_pct=0",
        "+sigma_cap_pct=0.1", "+print_dies", f"+alfit_params={MODEL_CASES / 'ideal.params'}")
    assert code == 0, log[-2000:]
    dies = ModelDies(1)
    scales = [dies.scales(0, 0, 0.1) for _ in range(3)]
    errors = [100 * abs(model_cutoff(16) * g_scale / c_scale / 500e3 - 1) for g_scale, c_scale in scales]
    for die, error in enumerate(errors):
        near(figures, f"die{die}_code", 16, 0)
        near(figures, f"die{die}_error_pct", error, 1e-3)
    near(figures, "trimmed_error_max_pct", max(errors), 1e-3)
    near(figures, "yield_pct", 100, 0)


def test_model_pins(space):
    folder = space.folder / "model_pins"
    folder.mkdir(exist_ok=True)
    binary = icarus(folder, ROOT / "model" / "alfit.sv", MODEL_CASES / "pins_tb.sv")
    figures, log, code = run_model(binary, f"+alfit_params={MODEL_CASES / 'ideal.params'}")
    assert code == 0, log[-2000:]
    # vss is 0.2 V: out and vcm sit at vss while a trim or the lowpass pin is unknown, and at vss + 0.928 V and 0.1 V
    # below otherwise, and in lowpass out follows 10 mV on in
    near(figures, "out_unknown_v", 0.2, 1e-9)
    near(figures, "vcm_unknown_v", 0.2, 1e-9)
    near(figures, "vcm_known_v", 1.128, 1e-9)
    near(figures, "out_known_v", 1.028, 1e-6)
    near(figures, "out_unknown_again_v", 0.2, 1e-9)
    near(figures, "out_lowpass_unknown_v", 0.2, 1e-9)
    near(figures, "out_lowpass_v", 1.038, 1e-6)
    near(figures, "out_low_supply_v", 1.038, 1e-6)
    assert len(re.findall(r"trim or lowpass pin unknown", log)) == 1, log
    assert len(re.findall(r"outside 1\.62 to 1\.98 V", log)) == 1, log


def main():
    tests = [(name, function) for name, function in globals().items() if name.startswith("test_")]
    if len(sys.argv) > 1:
        tests = [(name, function) for name, function in tests if any(word in name for word in sys.argv[1:])]
    space = Workspace()
    passed = failures = 0
    try:
        for name, function in tests:
            try:
                function(space)
                passed += 1
                print(f"PASS {name}", flush=True)
            except Exception:
                failures += 1
                print(f"FAIL {name}\n{traceback.format_exc()}", flush=True)
    finally:
        space.close()
    print(f"{passed} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
