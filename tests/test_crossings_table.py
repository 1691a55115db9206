"""The crossing table lists a run that printed no rows, exited badly or left no log as failed, and
judges a row only at the corners it names."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import crossings_table as ct  # noqa: E402

MET_A = "row lpf_leakage, met on the schematic: 0.01 nA (at most 10) at a\n"
ZERO_MISSED = "row lpf_zero_1x, missed on the schematic: 0.24 MHz (at least 0.285) at {c}\n"

CASES = {
    # lpf_zero_1x names tt alone: missed at corner a it is not judged
    "row outside its corners": (
        {"lpf@a.log": "lpf a: r=1\n" + ZERO_MISSED.format(c="a") + MET_A + "signoff sim exit 1\n",
         "lpf@b.log": MET_A.replace(" a\n", " b\n") + "signoff sim exit 0\n"},
        "lpf", "a b", (0, 0), ["| lpf | a | lpf_zero_1x | not judged (tt only) | 0.24 MHz (at least 0.285) |"]),
    "missed rows at their corner": (
        {"lpf@tt.log": ZERO_MISSED.format(c="tt")
         + "row lpf_gear_ratio_2x, missed on the schematic: 1.19 (at least 1.372) at tt\nsignoff sim exit 1\n"},
        "lpf", "tt", (2, 0), ["| lpf | tt | lpf_gear_ratio_2x | missed | 1.19 (at least 1.372) |"]),
    # a crash, a log with no exit line, and a bench with no log
    "crash, silence and absence": (
        {"ring@a.log": "Traceback (most recent call last):\nRuntimeError: ngspice failed\nsignoff sim exit 2\n",
         "pump@a.log": "row pump_leg_ratio, met on the schematic: 0.1 % (at most 2) at a\n"},
        "ring pump fbdiv", "a", (0, 3),
        ["| ring | a | | failed | exit 2: Traceback (most recent call last): / RuntimeError: ngspice failed |",
         "| fbdiv | a | | not run | no log |"]),
    "garbled row": ({"obuf@a.log": "row obuf_rise met 60 ps\nsignoff sim exit 0\n"}, "obuf", "a", (0, 1), []),
    "row not measured beside a measured one": (
        {"fbdiv@a.log": "row fbdiv_counts, met on the schematic: 0 (at most 0) at a\n"
         "row fbdiv_counts_2g0, not measured: 1 of 1 runs gave no value: at a, the measure r1 found nothing\n"
         "signoff sim exit 1\n"},
        "fbdiv", "a", (0, 1), ["| fbdiv | a | fbdiv_counts_2g0 | not measured |"]),
    # the bias run at ss_m40C_1v71_rclow never settles: its start-up figure carries a note
    "note beneath the table": (
        {"bias@ss_m40C_1v71_rclow.log": "row bias_startup, missed on the schematic: 6.96 us (at most 1) "
         "at ss_m40C_1v71_rclow\nsignoff sim exit 1\n"},
        "bias", "ss_m40C_1v71_rclow", (1, 0), [ct.NOTES[("bias", "ss_m40C_1v71_rclow")]]),
}


@pytest.mark.parametrize("case", list(CASES))
def test_table(tmp_path, case):
    logs, benches, corners, counts, lines = CASES[case]
    for name, text in logs.items():
        (tmp_path / name).write_text(text)
    (tmp_path / "c.toml").write_text('[[spec]]\nname = "lpf_zero_1x"\ncorners = ["tt"]\n')
    out = tmp_path / "t.md"
    sys.argv = ["x", str(tmp_path), benches, corners, str(out), str(tmp_path / "c.toml")]
    assert ct.main() == counts
    text = out.read_text()
    for line in lines:
        assert line in text
