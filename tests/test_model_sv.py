"""Model tests in Verilator, with a bench that sends PRBS at fixed codes"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"

# Stands in for halsum_pkg while the logic is not in the tree. The model takes only
# KnownWord from it.
PACKAGE = """package halsum_pkg;
  localparam logic [15:0] KnownWord = 16'h1D2B;
endpackage
"""

BENCH = """module model_check;
  timeunit 1ps;
  timeprecision 1fs;

  logic       ck_q;
  logic [3:0] d;
  logic       ck4;
  logic [3:0] q;
  logic [1:0] far_mode;
  logic [6:0] sent;
  logic [6:0] seen;
  int         errors;
  int         checked;
  int         words;
  logic [5:0] deskew;
  int         deskew_a;
  int         deskew_b;
  int         deskew_ns;
  int         ck4_rises;
  real        ck4_last;
  real        ck4_shortest;

  halsum_model u_model (
    .ck_q_i(ck_q), .d_i(d), .idle_i(1'b0), .w_i(6'd45), .os_e_i(6'd0), .os_o_i(6'd0),
    .deskew_i(deskew), .far_mode_i(far_mode), .ck4_o(ck4), .q_o(q)
  );

  initial begin
    ck_q = 1'b0;
    d = 4'h0;
    sent = 7'h7F;
    seen = 7'h00;
    errors = 0;
    checked = 0;
    far_mode = 2'd0;
    if (!$value$plusargs("words=%d", words)) words = 300;
    if (!$value$plusargs("deskew_a=%d", deskew_a)) deskew_a = 0;
    if (!$value$plusargs("deskew_b=%d", deskew_b)) deskew_b = deskew_a;
    if (!$value$plusargs("deskew_ns=%d", deskew_ns)) deskew_ns = 100;
    deskew = 6'(deskew_a);
    ck4_rises = 0;
    ck4_last = 0.0;
    ck4_shortest = 1.0e9;
    #2000;
    repeat (words * 8) begin
      ck_q = ~ck_q;
      #2000;
    end
    $display("model_check: errors %0d of %0d", errors, checked);
    $display("model_check: ck4 rises %0d, shortest ck4 phase %.1f ps", ck4_rises, ck4_shortest);
    $finish;
  end

  // inverted PRBS7 out, four bits a ck_q period
  always @(posedge ck_q) begin
    logic [3:0] nibble;
    for (int i = 0; i < 4; i++) begin
      sent = {sent[5:0], sent[6] ^ sent[5]};
      nibble[i] = ~sent[0];
    end
    d <= nibble;
  end

  // memory on PRBS7 after 200 ns, checked by its recurrence after 2 us
  initial #200000 far_mode = 2'd2;

  // deskew code switched between two values, on a clock of its own
  initial begin
    #1000;
    forever begin
      #(deskew_ns * 1000);
      deskew = (deskew == 6'(deskew_a)) ? 6'(deskew_b) : 6'(deskew_a);
    end
  end

  // ck4 edges after 2 us
  always @(ck4) begin
    if ($realtime > 2000000.0) begin
      if ($realtime - ck4_last < ck4_shortest) ck4_shortest = $realtime - ck4_last;
      if (ck4) ck4_rises++;
    end
    ck4_last = $realtime;
  end

  always @(posedge ck4) begin
    for (int i = 0; i < 4; i++) begin
      if ($realtime > 2000000.0) begin
        checked++;
        if (q[i] != (seen[6] ^ seen[5])) errors++;
      end
      seen = {seen[5:0], q[i]};
    end
  end
endmodule
"""


def model_sources():
    return sorted((ROOT / "model").glob("*_pkg.sv")) + sorted(
        path for path in (ROOT / "model").glob("*.sv") if not path.name.endswith("_pkg.sv"))


def test_model_lints_clean(tmp_path):
    print("the model passes Verilator's -Wall, apart from blocking assignments and guarded delays")
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    package = tmp_path / "halsum_pkg.sv"
    package.write_text(PACKAGE)
    command = ["verilator", "--lint-only", "--timing", "--timescale", "1ps/1fs", "-Wall",
               "-Wno-BLKSEQ", "-Wno-ZERODLY", "--top-module", "halsum_model",
               str(package)] + [str(path) for path in model_sources()]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    print("build the model with a fixed-code bench in Verilator")
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    folder = tmp_path_factory.mktemp("model_check")
    package = ROOT / "rtl" / "halsum_pkg.sv"
    if not package.exists():
        package = folder / "halsum_pkg.sv"
        package.write_text(PACKAGE)
    (folder / "model_check.sv").write_text(BENCH)
    command = ["verilator", "--binary", "--timing", "-j", "2", "--timescale", "1ps/1fs",
               "-Wno-fatal", "-Wno-BLKSEQ", "-Wno-ZERODLY",
               "--top-module", "model_check", "-Mdir", str(folder / "obj"),
               "-o", str(folder / "model_check"), "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O1",
               str(package)] + [str(path) for path in model_sources()] + [str(folder / "model_check.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return folder / "model_check"


def run(binary, *args):
    return subprocess.run([str(binary), *args], capture_output=True, text=True, timeout=120)


def test_fixed_codes_read_the_memory_without_errors(binary):
    print("at the stated tt parameters and code 45, the read PRBS checks clean")
    result = run(binary, f"+params={CASES / 'tt.params'}", "+words=400")
    assert result.returncode == 0, result.stdout[-2000:]
    match = re.search(r"model_check: errors (\d+) of (\d+)", result.stdout)
    assert match and int(match.group(1)) == 0 and int(match.group(2)) > 1000
    assert re.search(r"halsum_model: w_best = 4[4-6],", result.stdout)


def test_missing_parameter_stops_the_model(binary, tmp_path):
    print("a parameter file without z_t stops the run with $fatal")
    text = (CASES / "tt.params").read_text()
    path = tmp_path / "short.params"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("z_t ")))
    result = run(binary, f"+params={path}")
    assert result.returncode != 0
    assert "has no parameter z_t" in result.stdout + result.stderr


def test_unreadable_parameter_stops_the_model(binary, tmp_path):
    print("a value that is not a number, or a line of three words, stops the run")
    text = (CASES / "tt.params").read_text()
    for bad in ("r_in 49.3 ohm", "r_in fifty"):
        path = tmp_path / "bad.params"
        path.write_text(re.sub(r"^r_in .*$", bad, text, flags=re.MULTILINE))
        result = run(binary, f"+params={path}")
        assert result.returncode != 0
        assert "cannot read" in result.stdout + result.stderr


def test_no_parameter_file_stops_the_model(binary, tmp_path):
    print("no +params, or a file that is not there, stops the run")
    assert run(binary).returncode != 0
    assert run(binary, f"+params={tmp_path / 'absent.params'}").returncode != 0


def test_missing_deskew_table_stops_the_model(binary, tmp_path):
    print("a parameter file without the deskew table, or with a point missing, stops the run")
    text = (CASES / "tt.params").read_text()
    for dropped in ("deskew_points ", "deskew_delay_17 "):
        path = tmp_path / "short.params"
        path.write_text("\n".join(line for line in text.splitlines()
                                  if not line.startswith(dropped)))
        result = run(binary, f"+params={path}")
        assert result.returncode != 0
        assert f"has no parameter {dropped.strip()}" in result.stdout + result.stderr


def ck4_figures(result):
    match = re.search(r"model_check: ck4 rises (\d+), shortest ck4 phase ([\d.]+) ps", result.stdout)
    assert match, result.stdout[-2000:]
    return int(match.group(1)), float(match.group(2))


def test_one_code_steps_keep_every_edge(binary):
    print("the deskew code stepping by one code every 100 ns keeps every ck4 edge and the read PRBS")
    still = run(binary, f"+params={CASES / 'tt.params'}", "+words=400", "+deskew_a=20")
    moving = run(binary, f"+params={CASES / 'tt.params'}", "+words=400", "+deskew_a=20",
                 "+deskew_b=21")
    assert still.returncode == 0 and moving.returncode == 0, moving.stdout[-2000:]
    rises, shortest = ck4_figures(moving)
    assert abs(rises - ck4_figures(still)[0]) <= 1
    assert shortest > 1900.0
    match = re.search(r"model_check: errors (\d+) of (\d+)", moving.stdout)
    assert match and int(match.group(1)) == 0 and int(match.group(2)) > 1000


def test_large_code_jumps_leave_no_runt(binary):
    print("jumps of 40 codes each way every 100 ns leave no ck4 phase under 1.8 UI")
    result = run(binary, f"+params={CASES / 'tt.params'}", "+words=400", "+deskew_a=0",
                 "+deskew_b=40")
    assert result.returncode == 0, result.stdout[-2000:]
    rises, shortest = ck4_figures(result)
    assert shortest >= 1800.0 - 1.0
    assert rises > 300
