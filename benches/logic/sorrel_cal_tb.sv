`timescale 1ns / 1ps

module sorrel_cal_tb;

  localparam real STEP_DEG = 0.2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       cmp_out = 1'b0;
  logic [5:0] code;
  logic       done, q_inv, det_en, cmp_clk;

  integer failures = 0;
  integer checks = 0;

  real error_at_mid_deg = 0.0;
  real skew_deg = 0.0;
  real offset_deg = 0.0;

  sorrel_cal dut (.*);

  always #5 clk = ~clk;

  // loop model: phase error against code, detector skew and the offset of detector and comparator
  function automatic real phase_error(input logic [5:0] value);
    return error_at_mid_deg + (real'(value) - 32.0) * STEP_DEG;
  endfunction

  // cmp_out high when the sum wins, which flips with q_inv; the offset does not flip
  always @(posedge cmp_clk) begin
    if (!det_en)
      cmp_out <= 1'bx;
    else if (!q_inv)
      cmp_out <= (-(phase_error(code) + skew_deg) + offset_deg) > 0.0;
    else
      cmp_out <= ((phase_error(code) + skew_deg) + offset_deg) > 0.0;
  end

  task automatic check(input bit condition, input string what);
    checks += 1;
    if (!condition) begin
      failures += 1;
      $display("fail at %0t ns: %s", $time, what);
    end
  endtask

  task automatic pulse_start;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  // reference search: pass 1 keeps a bit while the decision says raise, pass 2 while it says lower
  function automatic logic [5:0] reference_search(input bit second);
    logic [5:0] trial;
    real decision;
    trial = 6'd0;
    for (int position = 5; position >= 0; position--) begin
      trial[position] = 1'b1;
      decision = second ? ((phase_error(trial) + skew_deg) + offset_deg) : (-(phase_error(trial) + skew_deg) + offset_deg);
      if (second ? (decision > 0.0) : !(decision > 0.0))
        trial[position] = 1'b0;
    end
    return trial;
  endfunction

  task automatic calibrate_and_check(input real error_deg, input real offset, input string label);
    logic [5:0] first, second, mean;
    real left;
    error_at_mid_deg = error_deg;
    offset_deg = offset;
    first = reference_search(1'b0);
    second = reference_search(1'b1);
    mean = 6'((int'(first) + int'(second) + 1) / 2);
    pulse_start();

    // edge 0 has passed when start falls; then the settling cycle
    #1 check(det_en && !q_inv && code == 6'd32 && !done, {label, ": detector on at mid code"});
    @(posedge clk) #1;
    check(code == 6'd32, {label, ": no decision in the settling cycle"});

    // first search, every trial code
    for (int edge_number = 2; edge_number <= 7; edge_number++) begin
      @(posedge clk) #1;
      if (edge_number < 7)
        check((code >> (7 - edge_number)) == (first >> (7 - edge_number)), {label, ": first-pass trial code"});
    end
    check(q_inv && code == 6'd32 && dut.first_result == first, {label, ": first result held, q inverted"});
    @(posedge clk) #1;
    check(code == 6'd32, {label, ": no decision after q_inv flips"});

    // second search
    for (int edge_number = 9; edge_number <= 14; edge_number++) begin
      @(posedge clk) #1;
      if (edge_number < 14)
        check((code >> (14 - edge_number)) == (second >> (14 - edge_number)), {label, ": second-pass trial code"});
    end
    check(done && !det_en && !q_inv && code == mean, {label, ": rounded mean and power-down at edge 14"});
    left = phase_error(code) + skew_deg;
    check(left <= STEP_DEG + 1e-9 && left >= -STEP_DEG - 1e-9, {label, ": result within one step of the null"});
    repeat (3) @(posedge clk);
    #1 check(done && code == mean && !det_en, {label, ": result held"});
  endtask

  initial begin
    #23 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1 check(code == 6'd32 && !done && !det_en && !q_inv && !cmp_clk, "reset state");

    // phase error against offset, all four signs
    calibrate_and_check(3.0, 2.0, "error +3 offset +2");
    calibrate_and_check(3.0, -2.0, "error +3 offset -2");
    calibrate_and_check(-3.0, 2.0, "error -3 offset +2");
    calibrate_and_check(-3.0, -2.0, "error -3 offset -2");
    calibrate_and_check(0.3, 0.0, "small error");

    // start held high past done runs once
    error_at_mid_deg = 1.0;
    offset_deg = 0.0;
    @(negedge clk) start = 1'b1;
    repeat (15) @(posedge clk);
    #1 check(done && !det_en, "start held high: first run done");
    repeat (40) begin
      @(posedge clk) #1;
      check(done && !det_en, "start held high: no second run");
    end
    @(negedge clk) start = 1'b0;
    repeat (3) @(posedge clk);
    #1 check(done && !det_en, "start released: still done");

    // a start during a search is ignored
    pulse_start();
    repeat (4) @(posedge clk);
    pulse_start();
    repeat (12) @(posedge clk);
    #1 check(done && !det_en, "start during a search ignored");

    // reset in a search returns to mid code with the detector off
    pulse_start();
    repeat (5) @(posedge clk);
    #1 rst_n = 1'b0;
    #2 check(code == 6'd32 && !det_en && !done && !q_inv && !cmp_clk, "reset in a search");
    #10 rst_n = 1'b1;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20000;
    $display("failures = %0d", failures + 1);
    $display("fail: time-out");
    $finish;
  end

endmodule
