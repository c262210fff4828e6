// mudsit_cal reset, override synchroniser and settled flag, with decisions that move no code

`timescale 1ns / 1ps
`default_nettype none

module tb_mudsit_cal_reset;
  parameter int WINDOW = 512;
  localparam logic [27:0] CODE_MID = {4{7'd64}};

  logic        clk_cal = 1'b0;
  logic        rst_n;
  logic [3:0]  dec = 4'bxxxx;
  logic        cal_ovr = 1'bx;
  logic [27:0] code_ovr = 'x;
  logic [27:0] code;
  logic [3:0]  late;
  logic        cal_done;

  mudsit_cal #(.WINDOW(WINDOW)) dut (
    .clk_cal, .rst_n, .dec, .cal_ovr, .code_ovr, .code, .late, .cal_done
  );

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0t: %s (code %h late %b cal_done %b)", $realtime, what, code, late,
               cal_done);
    end
  endtask

  // clk_cal rises at 16 + 32k ns
  always #16 clk_cal = ~clk_cal;

  // Unknown output bits, checked midway between edges
  always @(negedge clk_cal) begin
    if (^{code, late, cal_done} === 1'bx) begin
      unknown_outputs++;
      $display("unknown output at %0t: code %h late %b cal_done %b", $realtime, code, late,
               cal_done);
    end
  end

  // Decisions settle 8 ns into each frame. Without sign changes every counted pair has an event,
  // so the difference counters stay at zero and no code moves by itself.
  always @(negedge clk_cal) begin
    #8 if (cal_ovr !== 1'bx) dec = 4'b0000;
  end

  // Every value that channel 2 shows while its override is toggled
  logic       watch = 1'b0;
  logic [6:0] glitch_value;
  int         glitches = 0;

  always @(code) begin
    if (watch && code[13:7] != 7'd63 && code[13:7] != 7'd64) begin
      glitches++;
      glitch_value = code[13:7];
    end
  end

  logic seen_short = 1'b0;

  always @(code) begin
    if (code[27:21] == 7'd5) seen_short = 1'b1;
  end

  function automatic logic [27:0] codes(input int c1, c2, c3, c4);
    return {7'(c4), 7'(c3), 7'(c2), 7'(c1)};
  endfunction

  task automatic edges(input int count);
    repeat (count) @(posedge clk_cal);
    #1;
  endtask

  // Ends of windows, each at the second own step
  task automatic window_ends(input int count);
    repeat (count) begin
      do @(posedge clk_cal); while (dut.last_own !== 1'b1);
    end
    #1;
  endtask

  // Move channel 2 from one code to another with bit 6 and bits 5:0 on either side of an edge
  task automatic skewed_change(input int from, input int to, input logic top_first);
    @(posedge clk_cal);
    #31.95;
    if (top_first) code_ovr[13] = 7'(to) >> 6;
    else           code_ovr[12:7] = 6'(to);
    #0.1;
    code_ovr[13:7] = 7'(to);
    edges(4);
  endtask

  initial begin
    // Reset with every input unknown
    #0.2 rst_n = 1'b0;
    #0.3;
    check(code === CODE_MID && late === 4'b0111 && cal_done === 1'b0, "reset values");
    edges(3);
    check(code === CODE_MID && late === 4'b0111 && cal_done === 1'b0, "reset held");

    // Release between edges
    cal_ovr = 1'b0;
    code_ovr = codes(10, 20, 30, 40);
    #7.3 rst_n = 1'b1;
    edges(3);
    check(code === CODE_MID && late === 4'b0111, "after release");

    // Settled flag after eight quiet windows
    window_ends(7);
    check(cal_done === 1'b0, "cal_done low after seven windows");
    window_ends(1);
    check(cal_done === 1'b1, "cal_done high after eight windows");
    check(^dut.difference !== 1'bx, "difference counters known");

    // Override takes a stable bus after the synchroniser
    cal_ovr = 1'b1;
    code_ovr = codes(63, 63, 100, 0);
    edges(1);
    check(code === CODE_MID, "override not yet through the synchroniser");
    edges(3);
    check(code === codes(63, 63, 100, 0), "override applied");
    check(cal_done === 1'b0, "cal_done drops on override");

    // A bus value held for one sample never reaches code
    @(posedge clk_cal);
    #8 code_ovr = codes(63, 63, 100, 5);
    #32 code_ovr = codes(63, 63, 100, 0);
    edges(4);
    check(code === codes(63, 63, 100, 0) && !seen_short, "one-sample value dropped");

    // 63 <-> 64 on channel 2 caught mid-change in both orders
    watch = 1'b1;
    skewed_change(63, 64, 1'b1);
    check(code[13:7] === 7'd64, "63 to 64, bit 6 first");
    skewed_change(64, 63, 1'b1);
    check(code[13:7] === 7'd63, "64 to 63, bit 6 first");
    skewed_change(63, 64, 1'b0);
    check(code[13:7] === 7'd64, "63 to 64, low bits first");
    skewed_change(64, 63, 1'b0);
    check(code[13:7] === 7'd63, "64 to 63, low bits first");
    watch = 1'b0;
    check(glitches == 0, $sformatf("channel 2 showed %0d", glitch_value));
    check(code[6:0] === 7'd63 && code[27:14] === {7'd0, 7'd100}, "other channels held");

    // Settled again under a static override
    window_ends(7);
    check(cal_done === 1'b0, "cal_done counts from the last change");
    window_ends(1);
    check(cal_done === 1'b1, "cal_done after eight windows of override");

    // Released, the search resumes from the override's codes
    cal_ovr = 1'b0;
    edges(3);
    check(code === codes(63, 63, 100, 0) && cal_done === 1'b0, "override released");

    // Asynchronous reset between edges, with no clock edge needed
    @(posedge clk_cal);
    #5 rst_n = 1'b0;
    #0.5;
    check(code === CODE_MID && late === 4'b0111 && cal_done === 1'b0, "asynchronous reset");
    check(dut.frame === '0, "schedule restarts");
    #100 rst_n = 1'b1;
    edges(4);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

`default_nettype wire
