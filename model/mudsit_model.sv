// Frame-level real-number model of MUDSIT around the unchanged mudsit_cal.
//
// Each clk_cal period is one 32 ns frame. Before every clk_cal edge the model samples the
// reference tone at the four replica instants that the current codes and late mask give, adds the
// comparator offsets and noise, and hands the signs to mudsit_cal as dec. The signal sampling
// instants of the measured frames are averaged into the residual skew and the mean instants.
// A driver writes the draw into the integer arrays below and runs the model in segments.

`timescale 1ns / 1ps
`default_nettype none

module mudsit_model;
  localparam real PI = 3.14159265358979323846;
  localparam int  HARMONICS = 8;

  // Draw, in fs, uV, Hz and parts per 1e9; a negative phase_ppb leaves the tone's phase to the seed
  int skew_fs [4]                /*verilator public_flat_rw*/;
  int d0_fs [4]                  /*verilator public_flat_rw*/;
  int weight_fs [28]             /*verilator public_flat_rw*/;
  int rho_fs [12]                /*verilator public_flat_rw*/;
  int offset_uv [4]              /*verilator public_flat_rw*/;
  int harmonic_ppb [HARMONICS]   /*verilator public_flat_rw*/;
  int noise_uv                   /*verilator public_flat_rw*/;
  int tone_hz                    /*verilator public_flat_rw*/;
  int tone_uv                    /*verilator public_flat_rw*/;
  int seed                       /*verilator public_flat_rw*/;
  int phase_ppb                  /*verilator public_flat_rw*/ = -1;

  // Run control
  logic        rst_n             /*verilator public_flat_rw*/ = 1'b0;
  logic        cal_ovr           /*verilator public_flat_rw*/ = 1'b0;
  logic [27:0] code_ovr          /*verilator public_flat_rw*/ = '0;
  logic        busy              /*verilator public_flat_rw*/ = 1'b0;
  logic        start_draw        /*verilator public_flat_rw*/ = 1'b0;
  logic        clear             /*verilator public_flat_rw*/ = 1'b0;
  longint      run_frames        /*verilator public_flat_rw*/ = 0;
  longint      measure_from      /*verilator public_flat_rw*/ = 0;

  // Results of the last segment
  longint frame                  /*verilator public_flat_rw*/ = 0;
  longint measured_frames        /*verilator public_flat_rw*/ = 0;
  longint skew_rms_as            /*verilator public_flat_rw*/ = 0;
  longint mean_instant_as [4]    /*verilator public_flat_rw*/;
  longint delay_as [4]           /*verilator public_flat_rw*/;
  longint settled_frame          /*verilator public_flat_rw*/ = 0;
  longint pair_counted [4]       /*verilator public_flat_rw*/;
  longint pair_events [4]        /*verilator public_flat_rw*/;
  int     code_now [4]           /*verilator public_flat_rw*/;
  int     code_lowest [4]        /*verilator public_flat_rw*/;
  int     code_highest [4]       /*verilator public_flat_rw*/;
  int     code_jump [4]          /*verilator public_flat_rw*/;
  logic   done_now               /*verilator public_flat_rw*/;
  logic   log_blocks             /*verilator public_flat_rw*/ = 1'b0;

  // Calibration logic
  logic        clk_cal = 1'b1;
  logic [3:0]  dec = 4'b0000;
  logic [27:0] code;
  logic [3:0]  late             /*verilator public_flat_rw*/;
  logic        cal_done;

  mudsit_cal cal (
    .clk_cal, .rst_n, .dec, .cal_ovr, .code_ovr, .code, .late, .cal_done
  );

  // Model state
  real         phase;
  real         phase_step;
  longint unsigned random_state;
  real         noise_spare;
  logic        spare_valid;
  real         instant_sum [4];
  real         spread_sum;
  longint      last_seen [4][128];
  int          block_events [4];
  int          block_log = 0;
  int          code_previous [4];

  // Uniform in (0, 1), xorshift64*
  function automatic real uniform();
    longint unsigned product;
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    product = random_state * 64'd2685821657736338717;
    return (real'(product >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Gaussian, Box-Muller in pairs
  function automatic real gaussian();
    real radius, angle;
    if (spare_valid) begin
      spare_valid = 1'b0;
      return noise_spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle  = 2.0 * PI * uniform();
    noise_spare = radius * $sin(angle);
    spare_valid = 1'b1;
    return radius * $cos(angle);
  endfunction

  function automatic int channel_code(int j);
    return int'(code[7 * j +: 7]);
  endfunction

  // Signal instant delay of channel j at code c, in ps
  function automatic real bank_delay(int j, int c);
    real delay = 1.0e-3 * real'(d0_fs[j]);
    for (int i = 0; i < 7; i++) begin
      if (c[i]) delay += 1.0e-3 * real'(weight_fs[7 * j + i]);
    end
    return delay;
  endfunction

  // Replica minus signal instant, piecewise linear through codes 0, 64 and 127
  function automatic real replica_offset(int j, int c);
    real low  = 1.0e-3 * real'(rho_fs[3 * j]);
    real mid  = 1.0e-3 * real'(rho_fs[3 * j + 1]);
    real high = 1.0e-3 * real'(rho_fs[3 * j + 2]);
    if (c <= 64) return low + (mid - low) * real'(c) / 64.0;
    return mid + (high - mid) * real'(c - 64) / 63.0;
  endfunction

  // Sine of a phase in cycles, within 4e-6: odd series to the ninth power on a quarter cycle.
  // Decisions far from the threshold take it in place of $sin, which costs a sixth of a frame.
  localparam real ROUGH_SINE_ERROR = 1.0e-4;

  function automatic real rough_sine(real cycles);
    real x = cycles >= 0.5 ? cycles - 1.0 : cycles;
    real angle, square;
    if (x > 0.25) x = 0.5 - x;
    else if (x < -0.25) x = -0.5 - x;
    angle = 2.0 * PI * x;
    square = angle * angle;
    return angle * (1.0 - square / 6.0 * (1.0 - square / 20.0 * (1.0 - square / 42.0 * (1.0 - square / 72.0))));
  endfunction

  // Harmonics of the tone at a phase given in cycles
  function automatic real harmonics(real cycles);
    real angle = 2.0 * PI * cycles;
    real value = 0.0;
    for (int order = 2; order < HARMONICS; order++) begin
      if (harmonic_ppb[order] != 0) value += 1.0e-9 * real'(harmonic_ppb[order]) * $sin(order * angle);
    end
    return 0.5e-6 * real'(tone_uv) * value;
  endfunction

  real tone_per_ps;
  real amplitude;
  real near_threshold;
  real rough_margin;

  task automatic begin_draw();
    amplitude = 0.5e-6 * real'(tone_uv);
    near_threshold = 8.0e-6 * real'(noise_uv);
    for (int order = 2; order < HARMONICS; order++) begin
      near_threshold += amplitude * 1.0e-9 * real'(harmonic_ppb[order] < 0 ? -harmonic_ppb[order] : harmonic_ppb[order]);
    end
    rough_margin = amplitude * ROUGH_SINE_ERROR;
    for (int j = 0; j < 4; j++) cached_code[j] = -1;
    tone_per_ps = real'(tone_hz) * 1.0e-12;
    random_state = 64'h9E3779B97F4A7C15 ^ (64'(unsigned'(seed)) * 64'hBF58476D1CE4E5B9);
    if (random_state == 0) random_state = 64'd1;
    spare_valid = 1'b0;
    phase = uniform();
    if (phase_ppb >= 0) phase = 1.0e-9 * real'(phase_ppb);
    phase_step = real'(tone_hz) * 32.0e-9;
    phase_step = phase_step - $floor(phase_step);
  endtask

  task automatic clear_statistics();
    frame = 0;
    measured_frames = 0;
    spread_sum = 0.0;
    for (int j = 0; j < 4; j++) begin
      instant_sum[j] = 0.0;
      pair_counted[j] = 0;
      pair_events[j] = 0;
      block_events[j] = 0;
      code_lowest[j] = 127;
      code_highest[j] = 0;
      code_jump[j] = 0;
      code_previous[j] = channel_code(j);
      for (int c = 0; c < 128; c++) last_seen[j][c] = -1;
    end
  endtask

  // One frame: decisions for the next clk_cal edge, and the signal instants it measures
  // Instants of the current codes, worked out again only when a code changes
  int  cached_code [4];
  real instant [4];
  real replica_instant [4];

  task automatic model_frame();
    real mean, cycles, value, rough;
    int  c;
    logic [3:0] decision;

    mean = 0.0;
    for (int j = 0; j < 4; j++) begin
      c = channel_code(j);
      if (c != cached_code[j]) begin
        instant[j] = 1.0e-3 * real'(skew_fs[j]) + bank_delay(j, c);
        replica_instant[j] = 1000.0 * j + instant[j] + replica_offset(j, c);
        cached_code[j] = c;
      end
      mean += 0.25 * instant[j];

      // Replica instant within the frame, in ps
      cycles = phase + tone_per_ps * (replica_instant[j] + (late[j] ? 4000.0 : 0.0));
      cycles = cycles - $floor(cycles);

      // A rough value beyond the threshold band by more than the rough sine's error gives the
      // decision that the exact value gives, and draws no noise, as the exact value would not.
      rough = amplitude * rough_sine(cycles) + 1.0e-6 * real'(offset_uv[j]);
      if (rough > near_threshold + rough_margin) decision[j] = 1'b1;
      else if (rough < -near_threshold - rough_margin) decision[j] = 1'b0;
      else begin
        value = amplitude * $sin(2.0 * PI * cycles) + 1.0e-6 * real'(offset_uv[j]);
        // Harmonics and noise can turn a decision only near the threshold, so they are worked
        // out only within their largest sum, with the noise taken to 8 sigma.
        if (value < near_threshold && value > -near_threshold) begin
          value += harmonics(cycles);
          if (noise_uv != 0) value += 1.0e-6 * real'(noise_uv) * gaussian();
        end
        decision[j] = value > 0.0;
      end

      last_seen[j][c] = frame;
      if (c < code_lowest[j]) code_lowest[j] = c;
      if (c > code_highest[j]) code_highest[j] = c;
      if (c - code_previous[j] > code_jump[j]) code_jump[j] = c - code_previous[j];
      if (code_previous[j] - c > code_jump[j]) code_jump[j] = code_previous[j] - c;
      code_previous[j] = c;
    end
    dec = decision;

    if (frame >= measure_from) begin
      measured_frames++;
      for (int j = 0; j < 4; j++) begin
        instant_sum[j] += instant[j] - mean;
        spread_sum += 0.25 * (instant[j] - mean) * (instant[j] - mean);
      end
    end

    phase += phase_step;
    phase -= $floor(phase);
    frame++;
  endtask

  // Code changes, written with the block events
  logic [27:0] code_logged = '0;
  int          code_log = 0;

  task automatic log_codes();
    if (log_blocks && code !== code_logged) begin
      if (code_log == 0) code_log = $fopen("code_changes.txt", "w");
      $fwrite(code_log, "%0d %0d %0d %0d %0d %0d\n", frame, code[6:0], code[13:7], code[20:14],
              code[27:21], cal.settling);
      code_logged = code;
    end
  endtask

  // ZCD2 pairs that the logic counted at the last edge
  // With log_blocks set, the events of each pair are written out for every 512 frames of the
  // logic's own frame count, for the count statistics.
  task automatic count_pairs();
    for (int p = 0; p < 4; p++) begin
      if (cal.frame_counted[p]) pair_counted[p]++;
      if (cal.frame_event[p]) begin
        pair_events[p]++;
        block_events[p]++;
      end
    end
    if (log_blocks && cal.frame[8:0] == 9'd0) begin
      if (block_log == 0) block_log = $fopen("block_events.txt", "w");
      $fwrite(block_log, "%0d %0d %0d %0d %0d\n", frame, block_events[0], block_events[1],
              block_events[2], block_events[3]);
      for (int p = 0; p < 4; p++) block_events[p] = 0;
    end
  endtask

  task automatic finish_segment();
    longint latest = -1;
    int final_code;
    for (int j = 0; j < 4; j++) begin
      final_code = channel_code(j);
      code_now[j] = final_code;
      delay_as[j] = longint'(1.0e6 * bank_delay(j, final_code));
      mean_instant_as[j] = measured_frames == 0 ? 0
                         : longint'(1.0e6 * instant_sum[j] / real'(measured_frames));
      for (int c = 0; c < 128; c++) begin
        if ((c > final_code + 1 || c < final_code - 1) && last_seen[j][c] > latest) latest = last_seen[j][c];
      end
    end
    settled_frame = latest + 1;
    skew_rms_as = measured_frames == 0 ? -1
                : longint'(1.0e6 * $sqrt(spread_sum / real'(measured_frames)));
    done_now = cal_done;
    if (block_log != 0) $fflush(block_log);
    if (code_log != 0) $fflush(code_log);
  endtask

  // Frame loop
  // Up to FRAMES_PER_SLOT frames share a time slot, each clk_cal edge made by a zero-delay toggle,
  // because every time slot costs Verilator more than a frame's arithmetic. edges counts the edges
  // by a nonblocking update, so waiting for it to change waits until the logic's outputs of the
  // edge have settled. Segments end on a slot boundary, where the driver takes over.
  localparam int FRAMES_PER_SLOT = 16;
  longint remaining;
  logic   running = 1'b0;
  int     edges = 0;

  always @(posedge clk_cal) edges <= edges + 1;

  initial begin
    forever begin
      #32;
      if (busy && !running) begin
        if (start_draw) begin
          begin_draw();
          start_draw = 1'b0;
        end
        if (clear) begin
          clear_statistics();
          clear = 1'b0;
        end
        remaining = run_frames;
        running = 1'b1;
      end
      for (int slot_frame = 0; slot_frame < FRAMES_PER_SLOT && running && remaining > 0; slot_frame++) begin
        model_frame();
        clk_cal = 1'b0;
        #0 clk_cal = 1'b1;
        @(edges);
        count_pairs();
        log_codes();
        remaining--;
      end
      if (running && remaining <= 0) begin
        finish_segment();
        running = 1'b0;
        busy = 1'b0;
      end
    end
  end

endmodule

`default_nettype wire
