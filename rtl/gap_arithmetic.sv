// Gap and spread arithmetic
module gap_arithmetic (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic        [11:0] up_length,
    input  logic        [11:0] up_first,
    input  logic        [11:0] up_last,
    input  logic        [11:0] down_length,
    input  logic        [11:0] down_first,
    input  logic        [11:0] down_last,
    output logic               done,
    output logic signed [11:0] gap_mv,
    output logic        [11:0] spread_up_mv,
    output logic        [11:0] spread_down_mv
);

  // One shift-add multiplier and one restoring divider share the remainder register. Every
  // quotient is at most 1800, so 12 quotient bits are enough.
  localparam logic [11:0] TWICE_SPAN = 12'd3600;

  localparam logic [4:0] IDLE = 5'd0;
  localparam logic [4:0] MUL_DEN = 5'd1;
  localparam logic [4:0] SET_SUM_FIRST = 5'd2;
  localparam logic [4:0] MUL_SUM_FIRST = 5'd3;
  localparam logic [4:0] SET_SUM_SECOND = 5'd4;
  localparam logic [4:0] MUL_SUM_SECOND = 5'd5;
  localparam logic [4:0] SET_GAP_MUL = 5'd6;
  localparam logic [4:0] MUL_GAP = 5'd7;
  localparam logic [4:0] SET_GAP_DIV = 5'd8;
  localparam logic [4:0] DIV_GAP = 5'd9;
  localparam logic [4:0] SET_UP_MUL = 5'd10;
  localparam logic [4:0] MUL_UP = 5'd11;
  localparam logic [4:0] SET_UP_DIV = 5'd12;
  localparam logic [4:0] DIV_UP = 5'd13;
  localparam logic [4:0] SET_DOWN_MUL = 5'd14;
  localparam logic [4:0] MUL_DOWN = 5'd15;
  localparam logic [4:0] SET_DOWN_DIV = 5'd16;
  localparam logic [4:0] DIV_DOWN = 5'd17;
  localparam logic [4:0] FINISH = 5'd18;

  logic [4:0] state;
  logic [3:0] step;
  logic [35:0] remainder;
  logic [35:0] addend;
  logic [11:0] multiplier;
  logic [36:0] divisor;
  logic [11:0] quotient;
  logic [23:0] denominator;
  logic negative;

  logic multiplying;
  logic dividing;
  logic [36:0] trial;
  logic [24:0] excess;
  logic [24:0] magnitude;

  assign multiplying = (state == MUL_DEN) || (state == MUL_SUM_FIRST) || (state == MUL_SUM_SECOND)
                    || (state == MUL_GAP) || (state == MUL_UP) || (state == MUL_DOWN);
  assign dividing = (state == DIV_GAP) || (state == DIV_UP) || (state == DIV_DOWN);
  assign trial = {1'b0, remainder} - divisor;

  // Sum of the cross products less the denominator, as sign and magnitude
  assign excess = remainder[24:0] - {1'b0, denominator};
  assign magnitude = excess[24] ? -excess : excess;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      step           <= 4'd0;
      remainder      <= '0;
      addend         <= '0;
      multiplier     <= '0;
      divisor        <= '0;
      quotient       <= '0;
      denominator    <= '0;
      negative       <= 1'b0;
      done           <= 1'b0;
      gap_mv         <= '0;
      spread_up_mv   <= '0;
      spread_down_mv <= '0;
    end else begin
      done <= 1'b0;

      if (start) begin
        // Start with the denominator, T_up * T_dn
        state      <= MUL_DEN;
        step       <= 4'd11;
        remainder  <= '0;
        addend     <= {24'd0, up_length};
        multiplier <= down_length;
      end else if (multiplying) begin
        // Add one partial product
        if (multiplier[0]) remainder <= remainder + addend;
        addend     <= addend << 1;
        multiplier <= multiplier >> 1;
        step       <= step - 4'd1;
        if (step == 4'd0) state <= state + 5'd1;
      end else if (dividing) begin
        // Take one quotient bit
        if (!trial[36]) remainder <= trial[35:0];
        quotient <= {quotient[10:0], ~trial[36]};
        divisor  <= divisor >> 1;
        step     <= step - 4'd1;
        if (step == 4'd0) state <= state + 5'd1;
      end else begin
        case (state)
          SET_SUM_FIRST: begin
            denominator <= remainder[23:0];
            remainder   <= '0;
            addend      <= {24'd0, up_first};
            multiplier  <= down_length;
            step        <= 4'd11;
            state       <= MUL_SUM_FIRST;
          end
          SET_SUM_SECOND: begin
            addend     <= {24'd0, down_first};
            multiplier <= up_length;
            step       <= 4'd11;
            state      <= MUL_SUM_SECOND;
          end
          SET_GAP_MUL: begin
            // Form 2 |num| + den as den + 3600 |sum - den|
            negative   <= excess[24];
            remainder  <= {12'd0, denominator};
            addend     <= {11'd0, magnitude};
            multiplier <= TWICE_SPAN;
            step       <= 4'd11;
            state      <= MUL_GAP;
          end
          SET_GAP_DIV: begin
            divisor  <= {12'd0, denominator, 1'b0} << 11;
            quotient <= '0;
            step     <= 4'd11;
            state    <= DIV_GAP;
          end
          SET_UP_MUL: begin
            // Round the gap away from zero and saturate it
            if (negative) gap_mv <= (quotient > 12'd2048) ? -12'sd2048 : -quotient;
            else gap_mv <= (quotient > 12'd2047) ? 12'sd2047 : quotient;
            remainder  <= {24'd0, up_length};
            addend     <= {24'd0, up_last - up_first};
            multiplier <= TWICE_SPAN;
            step       <= 4'd11;
            state      <= MUL_UP;
          end
          SET_UP_DIV: begin
            divisor  <= {24'd0, up_length, 1'b0} << 11;
            quotient <= '0;
            step     <= 4'd11;
            state    <= DIV_UP;
          end
          SET_DOWN_MUL: begin
            spread_up_mv <= quotient;
            remainder    <= {24'd0, down_length};
            addend       <= {24'd0, down_last - down_first};
            multiplier   <= TWICE_SPAN;
            step         <= 4'd11;
            state        <= MUL_DOWN;
          end
          SET_DOWN_DIV: begin
            divisor  <= {24'd0, down_length, 1'b0} << 11;
            quotient <= '0;
            step     <= 4'd11;
            state    <= DIV_DOWN;
          end
          FINISH: begin
            spread_down_mv <= quotient;
            done           <= 1'b1;
            state          <= IDLE;
          end
          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
