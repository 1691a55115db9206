"""The RTL's static checks and short simulations: Verilator lint, Yosys synthesis without latches,
Icarus runs of the reset, the registers, the gear policy and BFAST, the ring's start-up switch
(cocotb). A missing tool fails."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is required and was not found on PATH"
    return path


def test_rtl_present():
    assert {Path(p).name for p in RTL} >= {"pll_ctrl.sv", "seq.sv", "band_search.sv", "bw_trim.sv",
                                           "gear.sv", "fcount.sv", "regs.sv", "ref_watch.sv", "ntable.sv"}


@pytest.mark.parametrize("top,files", [("pll_ctrl", RTL), ("gear", [str(ROOT / "rtl/gear.sv")])])
def test_verilator_lint(top, files):
    r = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top, *files],
                       capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "%Warning" not in out and "%Error" not in out, out


def test_gear_compiles_alone(tmp_path):
    r = subprocess.run([tool("iverilog"), "-g2012", "-o", str(tmp_path / "gear.vvp"),
                        str(ROOT / "rtl/gear.sv")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


def test_yosys_no_latch(tmp_path):
    script = f"read_slang {' '.join(RTL)} --top pll_ctrl; synth -top pll_ctrl; tee -o {tmp_path}/stat.txt stat"
    r = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr
    stat = (tmp_path / "stat.txt").read_text()
    assert re.search(r"\d+ +cells", stat), stat
    assert not re.search(r"dlatch", stat, re.I), stat
    assert "Latch inferred" not in r.stdout


def run_cocotb(tmp_path, top, sources, module, monkeypatch):
    tool("iverilog")
    monkeypatch.syspath_prepend(str(ROOT / "tests/logic"))   # the runner hands sys.path to the simulator
    from cocotb_tools.runner import get_results, get_runner
    runner = get_runner("icarus")
    build = tmp_path / f"build_{top}"
    runner.build(sources=sources, hdl_toplevel=top, build_dir=build, timescale=("1ns", "1ps"))
    try:
        xml = runner.test(hdl_toplevel=top, test_module=module, test_dir=tmp_path, build_dir=build,
                          seed=12345)
    except SystemExit as e:   # the runner exits when a case fails
        pytest.fail(f"cocotb cases failed in {module} (exit {e.code})")
    total, failed = get_results(xml)
    assert total > 0 and failed == 0, f"{failed} of {total} cocotb cases failed in {module}"


def test_reset_and_registers(tmp_path, monkeypatch):
    run_cocotb(tmp_path, "pll_ctrl", RTL, "test_reset", monkeypatch)


def test_gear_policy_timing(tmp_path, monkeypatch):
    run_cocotb(tmp_path, "gear", [str(ROOT / "rtl/gear.sv")], "test_gear", monkeypatch)


def test_bfast_start_up_switch(tmp_path, monkeypatch):
    run_cocotb(tmp_path, "pll_ctrl", RTL, "test_bfast", monkeypatch)


def test_trim_arithmetic(tmp_path, monkeypatch):
    monkeypatch.syspath_prepend(str(ROOT))   # the cases check against model/pllmodel.py
    run_cocotb(tmp_path, "bw_trim", [str(ROOT / "rtl/bw_trim.sv")], "test_trim", monkeypatch)
