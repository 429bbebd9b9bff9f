import pathlib
import re
import subprocess

import pytest

RTL = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "trim_ctrl.sv"
WAKE_CYCLES = 24
COUNT_CYCLES = 8
# slowest 16-to-8 code step of the settling bench, in clock cycles
MEASURED_SETTLING = 12.3

# the ring model counts 250 + 5 x CODE periods in 400 ns, so a target of 301 ends at code 10
BENCH = """`timescale 1ps / 1ps
module search_bench;
  logic clk = 0, rst_n = 0, ring = 0;
  logic [4:0] code;
  logic ring_en, tx_en, ready, trim_ok;
  integer cycles = 0;

  trim_ctrl #(SETTINGS) dut (clk, rst_n, ring, code, ring_en, tx_en, ready, trim_ok);

  always #25000 clk = !clk;

  always begin
    if (ring_en) #(200000.0 / (250.0 + 5.0 * code)) ring = !ring;
    else begin
      ring = 0;
      @(posedge ring_en);
    end
  end

  always @(posedge clk) if (rst_n && !ready) cycles <= cycles + 1;

  initial begin
    #110000 rst_n = 1;
    @(posedge ready);
    #1 $display("cycles=%0d code=%0d trim_ok=%0d", cycles, code, trim_ok);
    $finish;
  end

  initial begin
    #50000000 $display("no ready");
    $finish;
  end
endmodule
"""


def build(folder, settings):
    bench = folder / "search_bench.sv"
    bench.write_text(BENCH.replace("SETTINGS", settings))
    image = folder / "search_bench.vvp"
    return subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "search_bench", "-o", str(image), str(RTL), str(bench)],
        capture_output=True, text=True,
    ), image


def search(folder, settings):
    compiled, image = build(folder, settings)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    found = re.search(r"cycles=(\d+) code=(\d+) trim_ok=(\d+)", run.stdout)
    assert found, run.stdout
    return tuple(int(value) for value in found.groups())


def expected_cycles(settle):
    # one settling wait ahead of each of the five trials and one before READY; code 10 needs no
    # count of code 0
    return WAKE_CYCLES + 6 * settle + 5 * (COUNT_CYCLES + 2)


@pytest.mark.parametrize("settle", [2, 12, 40])
def test_search_time(tmp_path, settle):
    cycles, code, trim_ok = search(tmp_path, f".TARGET(10'd301), .SETTLE_CYCLES({settle})")
    assert cycles == expected_cycles(settle)
    assert (code, trim_ok) == (10, 1)


def test_default_settling(tmp_path):
    cycles, code, trim_ok = search(tmp_path, ".TARGET(10'd301)")
    settle, remainder = divmod(cycles - expected_cycles(0), 6)
    assert remainder == 0
    assert settle > MEASURED_SETTLING
    assert (code, trim_ok) == (10, 1)


@pytest.mark.parametrize("settle", [41, 0])
def test_settling_that_does_not_fit_stops_elaboration(tmp_path, settle):
    compiled, _ = build(tmp_path, f".SETTLE_CYCLES({settle})")
    assert compiled.returncode != 0
    assert "does not fit the timer" in compiled.stdout + compiled.stderr
