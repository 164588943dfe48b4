`timescale 1ns / 1ps

module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       start = 1'bx;
  logic       cmp_out = 1'bx;
  logic [5:0] code;
  logic       done, q_inv, det_en, cmp_clk;
  integer     unknown = 0;

  sorrel_cal dut (.*);

  always #5 clk = ~clk;

  task automatic count_unknown(input string when);
    logic [9:0] outputs;
    integer found;
    outputs = {code, done, q_inv, det_en, cmp_clk};
    found = 0;
    for (int position = 0; position < 10; position++)
      if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1)
        found += 1;
    if (found != 0) begin
      unknown += found;
      $display("unknown output %s: code=%b done=%b q_inv=%b det_en=%b cmp_clk=%b", when, code, done, q_inv, det_en, cmp_clk);
    end
  endtask

  // inputs unknown from power-up, reset asserted with the clock running
  initial begin
    #12 rst_n = 1'b0;
    #1 count_unknown("right after reset");
    repeat (3) begin
      @(negedge clk) count_unknown("in reset, clock low");
      @(posedge clk) #1 count_unknown("in reset, clock high");
    end

    // release with start low and the comparator still unknown
    @(negedge clk) begin
      start = 1'b0;
      rst_n = 1'b1;
    end
    repeat (20) begin
      @(negedge clk) count_unknown("after reset, clock low");
      @(posedge clk) #1 count_unknown("after reset, clock high");
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
