// Pomelo bench check counters
// Included inside a bench module, which prints its own summary.

int passed = 0;
int failed = 0;

// Count and print one check
task automatic check(input string name, input bit ok, input string detail);
  if (ok) begin
    passed++;
    $display("pass: %s, %s", name, detail);
  end else begin
    failed++;
    $display("fail: %s, %s", name, detail);
  end
endtask
