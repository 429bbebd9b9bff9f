module logic_bench;
  initial begin
    $display("FAIL case: three failures");
    $display("logic.failures = 3");
    $finish;
  end
endmodule
