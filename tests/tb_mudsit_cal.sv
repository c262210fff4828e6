// mudsit_cal fed by an ideal asynchronous tone, sampled at the instants its late mask selects

`timescale 1ns / 1ps
`default_nettype none

module tb_mudsit_cal;
  parameter int WINDOW = 4096;
  localparam real PI = 3.14159265358979323846;

  logic        clk_cal = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  dec = 4'bxxxx;
  logic        cal_ovr = 1'b0;
  logic [27:0] code_ovr = '0;
  logic [27:0] code;
  logic [3:0]  late;
  logic        cal_done;

  mudsit_cal #(.WINDOW(WINDOW)) dut (
    .clk_cal, .rst_n, .dec, .cal_ovr, .code_ovr, .code, .late, .cal_done
  );

  // Run settings
  real   tone_hz = 230.0325e6;
  real   phase = 0.0;
  real   skew_ps [4];
  real   skew;
  int    windows = 4;
  int    trace = 0;
  string trace_path;

  initial begin
    void'($value$plusargs("tone_hz=%f", tone_hz));
    void'($value$plusargs("phase=%f", phase));
    foreach (skew_ps[j]) begin
      skew_ps[j] = $value$plusargs($sformatf("skew%0d=%%f", j + 1), skew) ? skew : 0.0;
    end
    void'($value$plusargs("windows=%d", windows));
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) $fatal(1, "cannot open %s", trace_path);
    end
    $display("tone_hz = %.4f", tone_hz);
    $display("window_frames = %0d", WINDOW);
  end

  // Frame k starts at 32k ns, clk_cal rises 16 ns into it
  always #16 clk_cal = ~clk_cal;

  // Reset released between edges
  initial begin
    #100.7 rst_n = 1'b1;
  end

  // Tone sign at channel j of frame k
  function automatic logic decision(int k, int j, logic is_late);
    real cycles;
    if (is_late === 1'bx) return 1'bx;
    cycles = phase + tone_hz * (32.0e-9 * k + 1.0e-9 * j + (is_late ? 4.0e-9 : 0.0)
                                + 1.0e-12 * skew_ps[j]);
    cycles = cycles - $floor(cycles);
    return $sin(2.0 * PI * cycles) > 0.0;
  endfunction

  // seq: late register 8 ns after the clk_cal edge, used from the next frame on
  logic [3:0] late_seq = 4'bxxxx;

  always @(posedge clk_cal) begin
    #8 late_seq = late;
  end

  // Comparators resolve in the first 8 ns of a frame and then hold
  int frame_index;

  always @(negedge clk_cal) begin
    frame_index = int'($realtime / 32.0);
    dec = 4'bxxxx;
    #8;
    for (int j = 0; j < 4; j++) dec[j] = decision(frame_index, j, late_seq[j]);
  end

  // Trace each frame after reset: index, mask used, decisions, then the debug bits it produced
  always @(posedge clk_cal) begin
    if (dut.reset_n === 1'b1 && trace != 0) begin
      $fwrite(trace, "%0d %b %b", frame_index, late_seq, dec);
      #1 $fwrite(trace, " %b %b\n", dut.frame_counted, dut.frame_event);
    end
  end

  // Event counts of each pair over windows of WINDOW traced frames
  int window_number = 0;
  int window_frames = 0;
  int counts [4] = '{0, 0, 0, 0};

  always @(posedge clk_cal) begin
    if (dut.reset_n === 1'b1) begin
      #1;
      for (int p = 0; p < 4; p++) counts[p] += dut.frame_event[p];
      window_frames++;
      if (window_frames == WINDOW) begin
        $display("window %0d %0d %0d %0d %0d", window_number, counts[0], counts[1], counts[2],
                 counts[3]);
        counts = '{0, 0, 0, 0};
        window_frames = 0;
        window_number++;
        if (window_number == windows) begin
          // The trace line of this frame is completed in the same step
          #1;
          if (trace != 0) $fclose(trace);
          $display("windows_done = %0d", window_number);
          $finish;
        end
      end
    end
  end

endmodule

`default_nettype wire
