// Readout logic reset test
`timescale 1ps / 1ps

module logic_reset_tb;

  localparam int RESET_CYCLES = 6;
  localparam int RUN_CYCLES = 3000;
  localparam int HALF_CYCLES = 512;

  logic clk = 1'b0;
  logic rst_n;
  logic ch = 1'b0;
  logic xflag = 1'b0;
  logic fault_n = 1'b0;
  logic fault_p = 1'b0;
  logic test_l = 1'b0;

  logic signed [11:0] gap_mv;
  logic gap_valid;
  logic [3:0] crossings_up;
  logic [3:0] crossings_down;
  logic [11:0] spread_up_mv;
  logic [11:0] spread_down_mv;
  logic no_current_n;
  logic no_current_p;
  logic overrange;

  logic [15:0] lfsr = 16'hACE1;
  int unknown_outputs = 0;
  int samples = 0;

  readout_logic dut (
      .clk           (clk),
      .rst_n         (rst_n),
      .ch            (ch),
      .xflag         (xflag),
      .fault_n       (fault_n),
      .fault_p       (fault_p),
      .test_l        (test_l),
      .gap_mv        (gap_mv),
      .gap_valid     (gap_valid),
      .crossings_up  (crossings_up),
      .crossings_down(crossings_down),
      .spread_up_mv  (spread_up_mv),
      .spread_down_mv(spread_down_mv),
      .no_current_n  (no_current_n),
      .no_current_p  (no_current_p),
      .overrange     (overrange)
  );

  // 102.4 kHz clock, first rising edge at 5 us
  initial begin
    #5000000;
    repeat (4 * (RESET_CYCLES + RUN_CYCLES) + 10) begin
      clk = 1'b1;
      #4882812;
      clk = 1'b0;
      #4882813;
    end
  end

  // Count unknown output bits after a clock edge
  task automatic sample_outputs();
    logic [57:0] outputs;
    outputs = {gap_mv, gap_valid, crossings_up, crossings_down, spread_up_mv, spread_down_mv,
               no_current_n, no_current_p, overrange};
    samples++;
    for (int k = 0; k < $bits(outputs); k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown_outputs++;
  endtask

  // Step the fixed-seed pattern
  task automatic step_pattern();
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
  endtask

  // Hold reset with the inputs toggling, then release it with CH at the given level
  task automatic reset_phase(logic ch_at_release);
    rst_n = 1'b0;
    for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
      @(posedge clk);
      #100000;
      sample_outputs();
      for (int k = 0; k < 3; k++) begin
        step_pattern();
        {ch, xflag, fault_n, fault_p, test_l} = lfsr[4:0];
        #2000000;
      end
    end
    ch = ch_at_release;
    test_l = 1'b0;
    #1000000;
    rst_n = 1'b1;
    $display("logic_reset_tb: reset released with ch=%0d at %0d ns", ch_at_release, $time / 1000);
  endtask

  // Run short halves with one crossing each so that results update
  task automatic run_phase(logic ch_at_release);
    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      @(posedge clk);
      #100000;
      sample_outputs();
      if (cycle % HALF_CYCLES == HALF_CYCLES - 1) ch = ~ch;
      if (cycle % HALF_CYCLES == HALF_CYCLES / 2) xflag = ch;
      step_pattern();
      fault_n = lfsr[0] & lfsr[1] & lfsr[2];
      fault_p = lfsr[3] & lfsr[4] & lfsr[5];
    end
  endtask

  initial begin
    rst_n = 1'b0;

    // Sample before the first clock edge too
    #4000000;
    sample_outputs();
    for (int level = 1; level >= 0; level--) begin
      reset_phase(level[0]);
      run_phase(level[0]);
      $display("logic_reset_tb: %0d samples, %0d unknown output bits so far", samples,
               unknown_outputs);
    end
    $display("logic_reset_tb: unknown_outputs=%0d", unknown_outputs);
    $finish;
  end

endmodule
