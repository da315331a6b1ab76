// Unit bench tally, included by every bench in tb/unit after its BenchName

int unsigned passed = 0;
int unsigned failed = 0;

// Tally one case and print it
task automatic report(string name, bit ok, string detail);
  if (ok) begin
    passed++;
  end else begin
    failed++;
  end
  $display("%s: %-50s %s  %s", BenchName, name, ok ? "pass" : "FAIL", detail);
endtask

// Print the verdict line, and stop with an error if any case failed
task automatic verdict();
  $display("%0d passed, %0d failed", passed, failed);
  if (failed != 0) begin
    $fatal(1, "%s: failed", BenchName);
  end
endtask

// Draw noise of about unit deviation from four uniform draws
function automatic real noise(int unsigned seed);
  real sum;
  sum = 0.0;
  for (int k = 0; k < 4; k++) begin
    sum += real'($urandom(seed * 4 + k) % 10000) / 10000.0 - 0.5;
  end
  return sum * 1.732;
endfunction
