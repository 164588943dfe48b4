`timescale 1ns / 1ps

module sorrel_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp_out,
  output logic [5:0] code,
  output logic       done,
  output logic       q_inv,
  output logic       det_en,
  output logic       cmp_clk
);

  localparam logic [5:0] MID_CODE = 6'd32;
  localparam logic [3:0] LAST_STEP = 4'd14;

  logic       start_seen;
  logic       busy;
  logic [3:0] step;
  logic       evaluate;
  logic [5:0] first_result;

  // search position: edges 2 to 7 read bits 5 to 0 of the first pass, edges 9 to 14 the second
  logic [3:0] edge_number;
  logic       second_pass;
  logic       reading;
  logic [2:0] bit_index;
  logic       keep_bit;
  logic [5:0] decided;
  logic [6:0] code_sum;

  assign edge_number = step + 4'd1;
  assign second_pass = edge_number >= 4'd9;
  assign reading     = busy && ((edge_number >= 4'd2 && edge_number <= 4'd7) || edge_number >= 4'd9);
  assign bit_index   = second_pass ? 3'(4'd14 - edge_number) : 3'(4'd7 - edge_number);

  // cmp_out high means the sum exceeds the difference, so Q lags by less than 90 degrees
  assign keep_bit = second_pass ? !cmp_out : cmp_out;

  always_comb begin
    decided = code;
    decided[bit_index] = keep_bit;
    if (bit_index != 3'd0)
      decided[bit_index - 3'd1] = 1'b1;
  end

  assign code_sum = {1'b0, first_result} + {1'b0, decided} + 7'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_seen   <= 1'b0;
      busy         <= 1'b0;
      step         <= 4'd0;
      evaluate     <= 1'b0;
      first_result <= MID_CODE;
      code         <= MID_CODE;
      done         <= 1'b0;
      q_inv        <= 1'b0;
      det_en       <= 1'b0;
    end else begin
      start_seen <= start;

      if (!busy) begin
        if (start && !start_seen) begin
          busy     <= 1'b1;
          step     <= 4'd0;
          code     <= MID_CODE;
          done     <= 1'b0;
          q_inv    <= 1'b0;
          det_en   <= 1'b1;
          evaluate <= 1'b0;
        end
      end else begin
        step <= edge_number;

        if (reading)
          code <= decided;

        if (edge_number == 4'd7) begin
          first_result <= decided;
          code         <= MID_CODE;
          q_inv        <= 1'b1;
          evaluate     <= 1'b0;
        end else if (edge_number == LAST_STEP) begin
          code     <= code_sum[6:1];
          det_en   <= 1'b0;
          q_inv    <= 1'b0;
          evaluate <= 1'b0;
          done     <= 1'b1;
          busy     <= 1'b0;
        end else begin
          evaluate <= 1'b1;
        end
      end
    end
  end

  // the comparator evaluates on the falling edge of clk; evaluate only moves while clk is high
  assign cmp_clk = evaluate & ~clk;

endmodule
