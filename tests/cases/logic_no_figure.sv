module logic_bench;
  initial begin
    $display("logic.failures =");
    $finish;
  end
endmodule
