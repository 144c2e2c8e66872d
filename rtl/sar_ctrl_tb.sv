// Self-checking testbench for sar_ctrl against a behavioural comparator

`timescale 1ns/1ps

module sar_ctrl_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp = 1'b0;
  logic       cal_en, strobe, done;
  logic [4:0] code;

  real period = 100.0;
  int  target = 0;
  int  failures = 0;
  int  unknown_outputs = 0;
  int  strobes = 0;

  sar_ctrl dut (.*);

  always #(period / 2.0) clk = ~clk;

  // Behavioural comparator
  // The replica current is base plus code LSBs and the target sits half an LSB above code `target`.
  // The decision is latched at the strobe's rising edge and settles 3 ns later, like the SR latch.
  function automatic logic above_target(input logic [4:0] trial_code, input int target_code);
    real base = 1.4e-3;
    real lsb = 0.04e-3;
    return (base + lsb * trial_code) > (base + lsb * (target_code + 0.5));
  endfunction

  always @(posedge strobe) begin
    logic decision;
    strobes++;
    decision = above_target(code, target);
    #3 cmp = decision;
  end

  task automatic check(input logic condition, input string what);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL target %0d at %0t ns: %s (code %b cal_en %b done %b strobe %b)",
               target, $realtime, what, code, cal_en, done, strobe);
    end
  endtask

  task automatic check_known(input string when_seen);
    if ((^{cal_en, strobe, done, code}) === 1'bx) begin
      unknown_outputs++;
      $display("FAIL unknown output %s: code %b cal_en %b done %b strobe %b",
               when_seen, code, cal_en, done, strobe);
    end
  endtask

  // Expected code after the decision on bit `bit_index`
  function automatic logic [4:0] expected_code(input int target_code, input int bit_index);
    logic [4:0] mask = 5'b11111 << bit_index;
    logic [4:0] next = (bit_index > 0) ? (5'b00001 << (bit_index - 1)) : 5'b00000;
    return (5'(target_code) & mask) | next;
  endfunction

  // One calibration from reset release to a held code
  task automatic run_calibration(input int target_code, input real clock_period);
    target = target_code;
    period = clock_period;
    rst_n = 1'b0;
    cmp = $urandom_range(1);
    repeat (2) @(posedge clk);
    #1;
    check_known("in reset");
    check(code == 5'b10000 && !cal_en && !done && !strobe, "reset state");

    // release reset away from a clock edge
    @(negedge clk);
    #(period / 8.0) rst_n = 1'b1;
    strobes = 0;

    // E1
    @(posedge clk);
    #1;
    check_known("after E1");
    check(cal_en && !done && code == 5'b10000, "cal_en at E1, code held");

    // E2
    @(posedge clk);
    #1;
    check(cal_en && !done && code == 5'b10000 && strobes == 0, "code held for the settling cycle");

    // decisions at E3 to E7
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      @(negedge clk);
      #1;
      check(strobe, "strobe high while clk low");
      @(posedge clk);
      #0.01;
      check(!strobe, "strobe low while clk high");
      #1;
      check(strobes == 5 - bit_index, "one strobe before each decision");
      check(code == expected_code(target_code, bit_index), "code after decision");
      if (bit_index > 0)
        check(cal_en && !done, "cal_en high, done low during decisions");
      else
        check(done && !cal_en, "done rises and cal_en falls at E7");
    end
    check(code == 5'(target_code), "final code by truncation");

    // hold after done, with the comparator output toggling
    for (int cycle = 0; cycle < 4; cycle++) begin
      @(negedge clk);
      cmp = ~cmp;
      #1;
      check(!strobe, "no strobe after done");
      @(posedge clk);
      #1;
      check_known("after done");
      check(done && !cal_en && code == 5'(target_code), "code held after done");
    end
  endtask

  // rst_n starts unknown, so driving it low is a real falling edge as at power-up
  initial begin
    rst_n = 1'b0;
    #1;
    check_known("just after power-up reset");

    for (int code_target = 0; code_target < 32; code_target++)
      run_calibration(code_target, 100.0);

    for (int code_target = 0; code_target < 32; code_target += 7)
      run_calibration(code_target, 50.0);

    // reset during a conversion restarts it
    target = 31;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #(period / 4.0) rst_n = 1'b0;
    #1;
    check_known("reset mid-conversion");
    check(code == 5'b10000 && !cal_en && !done && !strobe, "asynchronous reset mid-conversion");
    run_calibration(9, 100.0);

    $display("unknown_outputs %0d", unknown_outputs);
    $display("failures %0d", failures + unknown_outputs);
    $finish;
  end

endmodule
