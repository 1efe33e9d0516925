// Readout logic
module readout_logic (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               ch,
    input  logic               xflag,
    input  logic               fault_n,
    input  logic               fault_p,
    input  logic               test_l,
    output logic signed [11:0] gap_mv,
    output logic               gap_valid,
    output logic        [3:0]  crossings_up,
    output logic        [3:0]  crossings_down,
    output logic        [11:0] spread_up_mv,
    output logic        [11:0] spread_down_mv,
    output logic               no_current_n,
    output logic               no_current_p,
    output logic               overrange
);

  localparam logic [11:0] COUNT_MAX = 12'd4095;
  localparam logic [3:0] CROSSINGS_MAX = 4'd15;

  logic run_n;
  logic [4:0] settled;
  logic [2:0] previous;

  logic ch_level, ch_edge, ch_rise, ch_fall;
  logic xflag_rise, xflag_fall, test_edge;
  logic fault_n_level, fault_p_level;

  // Current half
  logic        half_active;
  logic        half_rising;
  logic [11:0] half_count;
  logic        half_over;
  logic [3:0]  half_crossings;
  logic [11:0] half_first;
  logic [11:0] half_last;
  logic        crossing;
  logic        half_closing;

  // Last rising and falling halves
  logic [11:0] up_length, up_first, up_last;
  logic [3:0]  up_crossings;
  logic        up_over;
  logic [11:0] down_length, down_first, down_last;
  logic [3:0]  down_crossings;
  logic        down_over;

  // Period bookkeeping
  logic [1:0]  ch_edges;
  logic [1:0]  ch_edges_next;
  logic        period_eligible;
  logic [1:0]  fall_delay;
  logic [1:0]  close_delay;
  logic        period_fault_p;
  logic        start;
  logic        done;
  logic        halves_matched;

  // Result waiting for the arithmetic
  logic        pending_valid;
  logic [3:0]  pending_up;
  logic [3:0]  pending_down;
  logic        pending_fault_n;
  logic        pending_fault_p;

  logic signed [11:0] arithmetic_gap;
  logic [11:0] arithmetic_spread_up;
  logic [11:0] arithmetic_spread_down;

  reset_synchroniser reset_sync (
      .clk       (clk),
      .rst_n     (rst_n),
      .rst_sync_n(run_n)
  );

  synchroniser #(.WIDTH(5)) input_sync (
      .clk(clk),
      .d  ({test_l, fault_p, fault_n, xflag, ch}),
      .q  (settled)
  );

  // Edge detectors follow the synchronisers in reset too, so a level present at release is no edge
  always_ff @(posedge clk) previous <= {settled[4], settled[1:0]};

  assign ch_level      = settled[0];
  assign fault_n_level = settled[2];
  assign fault_p_level = settled[3];
  assign ch_edge       = settled[0] ^ previous[0];
  assign ch_rise       = ch_edge & settled[0];
  assign ch_fall       = ch_edge & ~settled[0];
  assign xflag_rise    = settled[1] & ~previous[1];
  assign xflag_fall    = ~settled[1] & previous[1];
  assign test_edge     = settled[4] ^ previous[2];

  // A TEST edge restarts the count of CH edges, and a CH edge beside it is the first one
  always_comb begin
    if (test_edge) ch_edges_next = {1'b0, ch_edge};
    else if (ch_edge && ch_edges != 2'd3) ch_edges_next = ch_edges + 2'd1;
    else ch_edges_next = ch_edges;
  end

  assign crossing = half_rising ? xflag_rise : xflag_fall;
  assign half_closing = ch_edge && half_active && !test_edge;

  // Half counter, crossings and overrange
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      ch_edges       <= 2'd0;
      half_active    <= 1'b0;
      half_rising    <= 1'b0;
      half_count     <= '0;
      half_over      <= 1'b0;
      half_crossings <= '0;
      half_first     <= '0;
      half_last      <= '0;
      overrange      <= 1'b0;
    end else begin
      ch_edges <= ch_edges_next;
      if (half_closing) overrange <= half_over;

      if (ch_edge) begin
        // Open a half, with a crossing on the same edge at time zero
        half_active    <= 1'b1;
        half_rising    <= ch_level;
        half_count     <= 12'd1;
        half_over      <= 1'b0;
        half_first     <= '0;
        half_last      <= '0;
        half_crossings <= (ch_level ? xflag_rise : xflag_fall) ? 4'd1 : 4'd0;
      end else if (test_edge) begin
        half_active <= 1'b0;
      end else if (half_active) begin
        // Count the half and its crossings
        if (half_count == COUNT_MAX) half_over <= 1'b1;
        else half_count <= half_count + 12'd1;
        if (crossing) begin
          if (half_crossings == 4'd0) half_first <= half_count;
          half_last <= half_count;
          if (half_crossings != CROSSINGS_MAX) half_crossings <= half_crossings + 4'd1;
        end
      end
    end
  end

  // Keep the halves of the period
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      up_length      <= '0;
      up_first       <= '0;
      up_last        <= '0;
      up_crossings   <= '0;
      up_over        <= 1'b0;
      down_length    <= '0;
      down_first     <= '0;
      down_last      <= '0;
      down_crossings <= '0;
      down_over      <= 1'b0;
    end else if (half_closing) begin
      if (half_rising) begin
        up_length    <= half_count;
        up_first     <= half_first;
        up_last      <= half_last;
        up_crossings <= half_crossings;
        up_over      <= half_over;
      end else begin
        down_length    <= half_count;
        down_first     <= half_first;
        down_last      <= half_last;
        down_crossings <= half_crossings;
        down_over      <= half_over;
      end
    end
  end

  // A period counts from the third CH edge after a restart, and a TEST edge inside it voids it
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      period_eligible <= 1'b0;
      fall_delay      <= 2'b00;
      close_delay     <= 2'b00;
      period_fault_p  <= 1'b0;
    end else begin
      if (ch_rise) period_eligible <= (ch_edges_next == 2'd3);
      else if (test_edge) period_eligible <= 1'b0;

      // Take each fault flag two counts after its turn
      fall_delay <= {fall_delay[0], ch_fall};
      if (fall_delay[1]) period_fault_p <= fault_p_level;
      close_delay <= {close_delay[0], half_closing & ~half_rising & period_eligible};
    end
  end

  assign start = close_delay[1];

  // Halves within 25 % of the shorter one
  always_comb begin
    logic [11:0] shorter;
    logic [11:0] difference;
    shorter    = (up_length < down_length) ? up_length : down_length;
    difference = (up_length < down_length) ? down_length - up_length : up_length - down_length;
    halves_matched = {difference, 2'b00} <= {2'b00, shorter};
  end

  gap_arithmetic arithmetic (
      .clk           (clk),
      .rst_n         (run_n),
      .start         (start),
      .up_length     (up_length),
      .up_first      (up_first),
      .up_last       (up_last),
      .down_length   (down_length),
      .down_first    (down_first),
      .down_last     (down_last),
      .done          (done),
      .gap_mv        (arithmetic_gap),
      .spread_up_mv  (arithmetic_spread_up),
      .spread_down_mv(arithmetic_spread_down)
  );

  // Result registers
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      pending_valid    <= 1'b0;
      pending_up       <= '0;
      pending_down     <= '0;
      pending_fault_n  <= 1'b0;
      pending_fault_p  <= 1'b0;
      gap_mv           <= '0;
      gap_valid        <= 1'b0;
      crossings_up     <= '0;
      crossings_down   <= '0;
      spread_up_mv     <= '0;
      spread_down_mv   <= '0;
      no_current_n     <= 1'b0;
      no_current_p     <= 1'b0;
    end else begin
      if (start) begin
        pending_valid    <= (up_crossings == 4'd1) && (down_crossings == 4'd1)
                         && !fault_n_level && !period_fault_p
                         && !up_over && !down_over && halves_matched;
        pending_up       <= up_crossings;
        pending_down     <= down_crossings;
        pending_fault_n  <= fault_n_level;
        pending_fault_p  <= period_fault_p;
      end

      if (done) begin
        gap_mv         <= arithmetic_gap;
        gap_valid      <= pending_valid;
        crossings_up   <= pending_up;
        crossings_down <= pending_down;
        spread_up_mv   <= arithmetic_spread_up;
        spread_down_mv <= arithmetic_spread_down;
        no_current_n   <= pending_fault_n;
        no_current_p   <= pending_fault_p;
      end
    end
  end

endmodule
