// mudsit_cal against its synthesised kit-cell netlist on one stimulus, with the netlist renamed
// mudsit_cal_gates

`timescale 1ns / 1ps
`default_nettype none

module tb_mudsit_cal_gates;
  localparam int QUIET_FRAMES = 40000;
  localparam int FRAMES = 50000;

  logic        clk_cal = 1'b0;
  logic        rst_n;
  logic [3:0]  dec = 4'b0000;
  logic        cal_ovr = 1'b0;
  logic [27:0] code_ovr = '0;

  wire [27:0] code_rtl, code_gates;
  wire [3:0]  late_rtl, late_gates;
  wire        done_rtl, done_gates;

  mudsit_cal rtl (
    .clk_cal, .rst_n, .dec, .cal_ovr, .code_ovr,
    .code(code_rtl), .late(late_rtl), .cal_done(done_rtl)
  );
  mudsit_cal_gates gates (
    .clk_cal, .rst_n, .dec, .cal_ovr, .code_ovr,
    .code(code_gates), .late(late_gates), .cal_done(done_gates)
  );

  always #16 clk_cal = ~clk_cal;

  // Compare between edges, then move the inputs; overrides only after cal_done has had its chance
  int frames = 0;
  int mismatches = 0;
  int done_frames = 0;
  int code_moves = 0;
  logic [27:0] code_previous;

  always @(negedge clk_cal) begin
    frames++;
    if ({code_rtl, late_rtl, done_rtl} !== {code_gates, late_gates, done_gates}) begin
      mismatches++;
      if (mismatches <= 5) begin
        $display("mismatch at %0t: rtl %h %b %b, gates %h %b %b", $realtime, code_rtl, late_rtl,
                 done_rtl, code_gates, late_gates, done_gates);
      end
    end
    if (done_gates === 1'b1) done_frames++;
    if (code_rtl !== code_previous) code_moves++;
    code_previous = code_rtl;
    #8 dec = 4'($urandom);
    if (frames > QUIET_FRAMES && $urandom_range(199) == 0) cal_ovr = !cal_ovr;
    if (frames > QUIET_FRAMES && $urandom_range(49) == 0) code_ovr = 28'({$urandom, $urandom});
  end

  initial begin
    #0.1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    wait (frames == FRAMES);
    $display("frames = %0d", frames);
    $display("mismatches = %0d", mismatches);
    $display("done_frames = %0d", done_frames);
    $display("code_moves = %0d", code_moves);
    $finish;
  end

endmodule

`default_nettype wire
