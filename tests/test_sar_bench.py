"""Tests that the SAR bench and reset test catch broken controllers"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = (ROOT / "rtl" / "sar_controller.sv").read_text()


def simulate(bench, rtl_text, tmp_path):
    """Compile one bench against the given controller source and run it."""
    rtl = tmp_path / "sar_controller.sv"
    rtl.write_text(rtl_text)
    image = tmp_path / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "benches" / f"{bench}.sv"),
                    str(rtl)], check=True, capture_output=True)
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)


def figure(result, name):
    found = re.findall(rf"^{name} = (\d+)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout[-2000:]
    return int(found[0])


def mutate(old, new, rtl=RTL):
    assert rtl.count(old) == 1
    return rtl.replace(old, new)


def test_clean_controller_passes(tmp_path):
    bench = simulate("sar_bench", RTL, tmp_path)
    assert bench.returncode == 0
    assert figure(bench, "failures") == 0
    reset = simulate("sar_reset", RTL, tmp_path)
    assert reset.returncode == 0
    assert figure(reset, "unknown_outputs") == 0


@pytest.mark.parametrize("old, new", [
    # next trial bit one place too far
    ("| (trial >> 1);", "| (trial >> 2);"),
    # the LSB's decision dropped
    ("(test_sync && busy && decide) ? trial : 6'd0;", "(test_sync && busy && decide) ? (trial & 6'b111110) : 6'd0;"),
    # every decision with the comparator's sign swapped
    ("({6{cmp}} & deciding)", "({6{~cmp}} & deciding)"),
    # strobe in the first half of the decide cycle, with the code still settling
    ("assign strobe = busy && decide && !clk;", "assign strobe = busy && decide && clk;"),
])
def test_broken_search_fails(tmp_path, old, new):
    bench = simulate("sar_bench", mutate(old, new), tmp_path)
    assert figure(bench, "failures") > 0


def test_search_that_ignores_test_falling_fails(tmp_path):
    rtl = mutate("end else if (!run) begin", "end else if (!awake) begin")
    bench = simulate("sar_bench", rtl, tmp_path)
    assert figure(bench, "failures") > 0


def test_controller_that_ignores_pd_fails(tmp_path):
    rtl = mutate("assign reset_n = rst_n && !pd;", "assign reset_n = rst_n;")
    rtl = mutate("if (pd) begin", "if (1'b0) begin", rtl)
    bench = simulate("sar_bench", rtl, tmp_path)
    assert bench.returncode == 0
    assert figure(bench, "failures") > 0


@pytest.mark.parametrize("old, new", [
    # PD reaches the search only through its synchroniser, not at once
    ("assign reset_n = rst_n && !pd;", "assign reset_n = rst_n;"),
    # a PD pulse between two clock edges is missed
    ("always_ff @(posedge clk or posedge pd) begin", "always_ff @(posedge clk) begin"),
    # no counted wake
    ("wake_left <= WAKE_BITS'(WAKE_CYCLES);", "wake_left <= '0;"),
    # the wake one cycle short
    ("wake_left <= WAKE_BITS'(WAKE_CYCLES);", "wake_left <= WAKE_BITS'(WAKE_CYCLES - 1);"),
    # PD's release through one flop instead of two
    ("pd_sync <= pd_meta;", "pd_sync <= 1'b0;"),
    # the search starts during the wake
    ("assign run = test_sync && awake;", "assign run = test_sync;"),
])
def test_broken_power_down_fails(tmp_path, old, new):
    bench = simulate("sar_bench", mutate(old, new), tmp_path)
    assert figure(bench, "failures") > 0


def test_search_left_unknown_under_pd(tmp_path):
    # the search registers reset by RST_N alone
    old = "    always_ff @(posedge clk or negedge reset_n) begin\n        if (!reset_n) begin\n            tried"
    rtl = mutate(old, old.replace("reset_n", "rst_n"))
    reset = simulate("sar_reset", rtl, tmp_path)
    assert figure(reset, "unknown_outputs") > 0


def test_unknown_output_stops_the_bench(tmp_path):
    # the first of the two clears of tried is the reset's
    rtl = RTL.replace("            tried  <= 6'd0;\n", "            tried  <= 6'bx;\n", 1)
    assert rtl != RTL
    bench = simulate("sar_bench", rtl, tmp_path)
    assert bench.returncode != 0
    assert "failures =" not in bench.stdout
    reset = simulate("sar_reset", rtl, tmp_path)
    assert figure(reset, "unknown_outputs") > 0


def test_synchronous_reset_leaves_unknown_outputs(tmp_path):
    rtl = RTL.replace("always_ff @(posedge clk or negedge reset_n)", "always_ff @(posedge clk)")
    assert rtl != RTL
    reset = simulate("sar_reset", rtl, tmp_path)
    assert figure(reset, "unknown_outputs") > 0


def test_missing_controller_fails_to_build(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        simulate("sar_bench", "// empty\n", tmp_path)
