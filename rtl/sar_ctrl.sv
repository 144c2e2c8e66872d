// Successive-approximation controller for the output-stage bias trim. After reset it raises cal_en and waits
// one whole cycle for the replica and comparator to settle, then strobes the comparator on five falling clock
// edges and decides one bit at each following rising edge. A set cmp (replica current above target) clears the
// bit under trial, and after the last decision done is asserted, cal_en drops and the code is held until reset.

`timescale 1ns/1ps

module sar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       cal_en,
  output logic       strobe,
  output logic       done,
  output logic [4:0] code
);

  logic [4:0] trial;
  logic       strobe_en;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_en    <= 1'b0;
      strobe_en <= 1'b0;
      done      <= 1'b0;
      code      <= 5'b10000;
      trial     <= 5'b10000;
    end else if (!done) begin
      if (!cal_en) begin
        cal_en <= 1'b1;
      end else if (!strobe_en) begin
        strobe_en <= 1'b1;
      end else begin
        code  <= (cmp ? (code & ~trial) : code) | (trial >> 1);
        trial <= trial >> 1;
        if (trial[0]) begin
          done      <= 1'b1;
          cal_en    <= 1'b0;
          strobe_en <= 1'b0;
        end
      end
    end
  end

  // strobe_en only changes while clk is high, so the gated strobe cannot glitch
  assign strobe = strobe_en & ~clk;

endmodule
