`timescale 1us / 1ns

module cal_ctrl_tb;

  localparam real LSB_MV = 0.5;
  localparam real CLK_HALF_US = 500000.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp;
  logic init, cal, cmp_clk, done;
  logic [6:0] code;

  int failures = 0;
  int unknown_outputs = 0;
  real offset_mv;
  real comparator_offset_mv;

  cal_ctrl dut (.*);

  always #(CLK_HALF_US) clk = ~clk;

  // analog model: a higher code lowers vout, the half unit acts only while cal is high
  function automatic real vout_mv(input logic [6:0] trial, input logic cal_level);
    return offset_mv - (real'(trial) - 64.0) * LSB_MV + (cal_level ? 0.5 * LSB_MV : 0.0);
  endfunction

  // clocked comparator latch: unknown until its first strobe
  logic latch = 1'bx;
  always @(posedge cmp_clk) latch <= (vout_mv(code, cal) > comparator_offset_mv);
  assign cmp = latch;

  // rising clock edges since the release of rst_n, and the time of the last one
  int edges = 0;
  int strobes = 0;
  realtime last_rise = 0.0;

  always @(posedge clk) begin
    last_rise = $realtime;
    if (rst_n === 1'b1) edges++;
  end

  // the synchroniser takes two edges and the wait three, so the slot of bit b ends on edge
  // 8 + 3 (6 - b), and its strobe rises on the falling edge half a cycle before that
  function automatic bit strobe_edge(input int count);
    return count >= 7 && count <= 25 && (count - 7) % 3 == 0;
  endfunction

  function automatic bit slot_end(input int count);
    return count >= 8 && count <= 26 && (count - 8) % 3 == 0;
  endfunction

  // timing rules
  always @(posedge cmp_clk) begin
    if (clk !== 1'b0) begin
      $display("FAIL strobe rose with clk high at %0t", $time);
      failures++;
    end
    if (rst_n === 1'b1) begin
      strobes++;
      if (!strobe_edge(edges) || $realtime - last_rise != CLK_HALF_US) begin
        $display("FAIL strobe rose %0.1f us after rising edge %0d, want the falling edge after edge 7, 10, ... 25",
                 $realtime - last_rise, edges);
        failures++;
      end
    end
  end
  always @(negedge cmp_clk) begin
    if (rst_n === 1'b1 && (!slot_end(edges) || $realtime != last_rise)) begin
      $display("FAIL strobe fell %0.1f us after rising edge %0d, want on edge 8, 11, ... 26",
               $realtime - last_rise, edges);
      failures++;
    end
  end
  always @(code) begin
    if (rst_n === 1'b1 && (!slot_end(edges) || $realtime != last_rise)) begin
      $display("FAIL code moved %0.1f us after rising edge %0d, outside a slot end", $realtime - last_rise, edges);
      failures++;
    end
  end
  // cmp_clk falls on the edge that reads cmp, so look just after that edge
  always @(code) begin
    #0.001;
    if (cmp_clk === 1'b1 && rst_n === 1'b1) begin
      $display("FAIL code moved under a strobe at %0t", $time);
      failures++;
    end
  end

  task automatic check_known(input string where);
    if ((^{init, cal, code, cmp_clk, done}) === 1'bx) begin
      $display("FAIL unknown output %s: init=%b cal=%b code=%b cmp_clk=%b done=%b",
               where, init, cal, code, cmp_clk, done);
      unknown_outputs++;
    end
  endtask

  // expected result of the search on the model
  function automatic int expected_code(input real offset, input real threshold);
    int best = 0;
    for (int trial = 0; trial < 128; trial++)
      if (offset - (real'(trial) - 64.0) * LSB_MV + 0.5 * LSB_MV > threshold) best = trial;
    return best;
  endfunction

  task automatic run_case(input real offset, input real threshold);
    int cycles;
    int want;
    real residual;
    offset_mv = offset;
    comparator_offset_mv = threshold;
    latch = 1'bx;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    check_known("in reset");
    if (init !== 1'b1 || cal !== 1'b1 || code !== 7'd64 || done !== 1'b0 || cmp_clk !== 1'b0) begin
      $display("FAIL reset values init=%b cal=%b code=%0d done=%b", init, cal, code, done);
      failures++;
    end
    @(negedge clk) begin
      edges = 0;
      strobes = 0;
      rst_n = 1'b1;
    end
    cycles = 0;
    while (done !== 1'b1 && cycles < 40) begin
      @(posedge clk);
      #1;
      cycles++;
      if (cycles == 2 && init !== 1'b1) begin
        $display("FAIL init dropped before the reset synchroniser released");
        failures++;
      end
      if (cycles == 3 && init !== 1'b0) begin
        $display("FAIL init still high on the first edge after the synchronised release");
        failures++;
      end
    end
    check_known("after the search");
    want = expected_code(offset, threshold);
    residual = vout_mv(code, cal) - threshold;
    if (cycles != 26) begin
      $display("FAIL done %0d cycles after reset release, want 2 + 24", cycles);
      failures++;
    end
    if (strobes != 7) begin
      $display("FAIL %0d strobes in the search, want 7", strobes);
      failures++;
    end
    if (cal !== 1'b0) begin
      $display("FAIL cal still high after done");
      failures++;
    end
    if (code != want) begin
      $display("FAIL offset %0.2f mV threshold %0.2f mV: code %0d, want %0d", offset, threshold, code, want);
      failures++;
    end
    if (want > 0 && want < 127 && (residual > 0.5 * LSB_MV + 1e-9 || residual < -0.5 * LSB_MV - 1e-9)) begin
      $display("FAIL residual %0.3f mV outside half a step", residual);
      failures++;
    end
    repeat (3) @(posedge clk);
    #1;
    if (code != want) begin
      $display("FAIL code not held after done");
      failures++;
    end
    $display("case offset %0.2f mV threshold %0.2f mV: code %0d in %0d cycles, residual %0.3f mV",
             offset, threshold, code, cycles, residual);
  endtask

  initial begin
    // outputs before any clock edge are not judged: reset acts on the first edge or rst_n fall
    #1;
    @(posedge clk);
    #1;
    check_known("at the first edge in reset");

    run_case(5.13, 0.0);
    run_case(-4.87, 0.0);
    run_case(12.3, 0.8);
    run_case(-17.9, -0.8);
    run_case(0.1, 0.0);
    run_case(31.07, 0.0);
    run_case(-31.2, 0.0);
    run_case(45.0, 0.0);
    run_case(-45.0, 0.0);

    // reset during a search
    rst_n = 1'b0;
    #10;
    check_known("after reset mid-run");
    if (code !== 7'd64 || cal !== 1'b1 || init !== 1'b1) begin
      $display("FAIL asynchronous reset did not restore the start values");
      failures++;
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
