// Readout logic testbench
`timescale 1ps / 1ps

module logic_tb;

  localparam longint CLOCK_PERIOD_PS = 64'd9765625;
  localparam int FIELD_COUNT = 9;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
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

  string case_path;
  int failures = 0;
  int checks = 0;
  longint phase_ps = 0;
  longint end_ps = 0;

  // Records in time order, nine values each
  byte    record_kind[$];
  longint record_time[$];
  int     record_value[$];

  function automatic void fail_file(int line_number, string message);
    $display("logic_tb: %s line %0d: %s", case_path, line_number, message);
    failures++;
  endfunction

  function automatic bit is_level(int value);
    return value == 0 || value == 1;
  endfunction

  // Read and validate the whole case before it runs
  function automatic bit read_case();
    int fd;
    int line_number;
    int record_number;
    int count;
    string line;
    string tag;
    string extra;
    int v[10];
    longint previous_time;
    bit ended;
    int c_records;

    fd = $fopen(case_path, "r");
    if (fd == 0) begin
      $display("logic_tb: cannot open case file %s", case_path);
      failures++;
      return 0;
    end

    line_number   = 0;
    record_number = 0;
    previous_time = 0;
    ended         = 0;
    c_records     = 0;
    while (line_number < 10000000) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_number++;
      tag = "";
      void'($sscanf(line, "%s", tag));

      // Skip the title comment lines above the first record
      if (record_number == 0 && line.len() > 0 && line[0] == "#") continue;
      record_number++;

      if (ended) begin
        fail_file(line_number, "record after the e record");
        return 0;
      end

      if (tag == "p") begin
        count = $sscanf(line, "p %d %s", v[0], extra);
        if (count != 1 || record_number != 1 || v[0] < 0 || v[0] >= 9766) begin
          fail_file(line_number, "bad p record");
          return 0;
        end
        phase_ps = longint'(v[0]) * 1000;
      end else if (record_number == 1) begin
        fail_file(line_number, "the first record is not p");
        return 0;
      end else if (tag == "i") begin
        count = $sscanf(line, "i %d %d %d %d %d %d %d %s", v[0], v[1], v[2], v[3], v[4], v[5],
                        v[6], extra);
        if (count != 7 || v[0] < 0 || !is_level(v[1]) || !is_level(v[2]) || !is_level(v[3])
            || !is_level(v[4]) || !is_level(v[5]) || !is_level(v[6])) begin
          fail_file(line_number, "bad i record");
          return 0;
        end
        if (record_number == 2 && v[0] != 0) begin
          fail_file(line_number, "the first i record is not at time 0");
          return 0;
        end
        record_kind.push_back("i");
        for (int k = 1; k <= 6; k++) record_value.push_back(v[k]);
        for (int k = 7; k <= FIELD_COUNT; k++) record_value.push_back(0);
      end else if (record_number == 2) begin
        fail_file(line_number, "the second record is not i");
        return 0;
      end else if (tag == "c") begin
        count = $sscanf(line, "c %d %d %d %d %d %d %d %d %d %d %s", v[0], v[1], v[2], v[3], v[4],
                        v[5], v[6], v[7], v[8], v[9], extra);
        if (count != 10 || v[0] < 0 || v[1] < -2048 || v[1] > 2047 || !is_level(v[2])
            || v[3] < 0 || v[3] > 15 || v[4] < 0 || v[4] > 15 || v[5] < 0 || v[5] > 4095
            || v[6] < 0 || v[6] > 4095 || !is_level(v[7]) || !is_level(v[8])
            || !is_level(v[9])) begin
          fail_file(line_number, "bad c record");
          return 0;
        end
        record_kind.push_back("c");
        for (int k = 1; k <= FIELD_COUNT; k++) record_value.push_back(v[k]);
        c_records++;
      end else if (tag == "e") begin
        count = $sscanf(line, "e %d %s", v[0], extra);
        if (count != 1 || v[0] < 0) begin
          fail_file(line_number, "bad e record");
          return 0;
        end
        ended  = 1;
        end_ps = longint'(v[0]) * 1000;
      end else begin
        fail_file(line_number, "unknown record");
        return 0;
      end

      // Keep the records in time order
      if (tag != "p") begin
        if (longint'(v[0]) < previous_time) begin
          fail_file(line_number, "record out of time order");
          return 0;
        end
        previous_time = v[0];
        if (tag != "e") record_time.push_back(longint'(v[0]) * 1000);
      end
    end
    $fclose(fd);

    if (line_number < 2) begin
      fail_file(line_number, "no i record");
      return 0;
    end
    if (!ended) begin
      fail_file(line_number, "no e record");
      return 0;
    end
    if (c_records == 0) begin
      fail_file(line_number, "no c record");
      return 0;
    end
    return 1;
  endfunction

  task automatic compare(string field, int expected, int got, bit known);
    checks++;
    if (!known || expected != got) begin
      failures++;
      if (known)
        $display("logic_tb: mismatch at %0d ns: %s expected %0d got %0d", $time / 1000, field,
                 expected, got);
      else
        $display("logic_tb: mismatch at %0d ns: %s expected %0d got unknown", $time / 1000,
                 field, expected);
    end
  endtask

  task automatic check_outputs(int base);
    compare("gap_mv", record_value[base], int'(gap_mv), !$isunknown(gap_mv));
    compare("gap_valid", record_value[base+1], int'(gap_valid), !$isunknown(gap_valid));
    compare("crossings_up", record_value[base+2], int'(crossings_up),
            !$isunknown(crossings_up));
    compare("crossings_down", record_value[base+3], int'(crossings_down),
            !$isunknown(crossings_down));
    compare("spread_up_mv", record_value[base+4], int'(spread_up_mv),
            !$isunknown(spread_up_mv));
    compare("spread_down_mv", record_value[base+5], int'(spread_down_mv),
            !$isunknown(spread_down_mv));
    compare("no_current_n", record_value[base+6], int'(no_current_n),
            !$isunknown(no_current_n));
    compare("no_current_p", record_value[base+7], int'(no_current_p),
            !$isunknown(no_current_p));
    compare("overrange", record_value[base+8], int'(overrange), !$isunknown(overrange));
  endtask

  // Clock at its exact period from the first rising edge
  task automatic run_clock();
    longint edges;
    longint rise_ps;
    edges = (end_ps - phase_ps) / CLOCK_PERIOD_PS + 2;
    for (longint n = 0; n < edges; n++) begin
      rise_ps = phase_ps + n * CLOCK_PERIOD_PS;
      #(rise_ps - $time) clk = 1'b1;
      #(CLOCK_PERIOD_PS / 2) clk = 1'b0;
    end
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_path)) begin
      case_path = "<none>";
      $display("logic_tb: no +case=PATH given");
      failures++;
    end else if (read_case()) begin
      $display("logic_tb: %s: %0d records, end at %0d ns", case_path, record_kind.size(),
               end_ps / 1000);
      fork
        run_clock();
        begin
          // Apply every record at its time
          for (int r = 0; r < record_kind.size(); r++) begin
            #(record_time[r] - $time);
            if (record_kind[r] == "i") begin
              rst_n   = record_value[r*FIELD_COUNT] != 0;
              ch      = record_value[r*FIELD_COUNT+1] != 0;
              xflag   = record_value[r*FIELD_COUNT+2] != 0;
              fault_n = record_value[r*FIELD_COUNT+3] != 0;
              fault_p = record_value[r*FIELD_COUNT+4] != 0;
              test_l  = record_value[r*FIELD_COUNT+5] != 0;
            end else begin
              check_outputs(r * FIELD_COUNT);
            end
          end
          #(end_ps - $time);
        end
      join_any
      disable fork;
    end
    $display("logic_tb: %s checks=%0d failures=%0d", case_path, checks, failures);
    $finish;
  end

endmodule
