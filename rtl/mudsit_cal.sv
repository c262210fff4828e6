// MUDSIT calibration logic: frame schedule, ZCD2 counting and the code search.
//
// Every clk_cal edge takes the comparator decisions of one 32 ns frame. Frames come in blocks of
// eight with a fixed start channel s (4, 1, 2, 3 in turn), and the late mask tells seq which
// channels fire one channel period later. Each channel counts the ZCD2 events of the pair into it
// less those of the pair out of it, and a count beyond the threshold at its window end moves its
// code one LSB toward the centre between its neighbours. A common step then holds the mean code or
// moves all four away from an end. The override reaches the codes through a synchroniser that
// drops a bus caught mid-change, and the search resumes from the codes it leaves.

`timescale 1ns / 1ps
`default_nettype none

module mudsit_cal #(
  parameter int WINDOW = 32768,
  parameter int START_WINDOW = WINDOW / 8,
  parameter int THRESHOLD_BIT = 4,
  parameter int START_THRESHOLD_BIT = 3,
  parameter int DIFFERENCE_BITS = 6
) (
  input  wire logic        clk_cal,
  input  wire logic        rst_n,
  input  wire logic [3:0]  dec,
  input  wire logic        cal_ovr,
  input  wire logic [27:0] code_ovr,
  output logic      [27:0] code,
  output logic      [3:0]  late,
  output logic             cal_done
);

  localparam int COUNT_BITS = $clog2(WINDOW);
  localparam logic [27:0] CODE_MID = {4{7'd64}};

  localparam int START_BITS = $clog2(START_WINDOW);

  // A window must span whole 32-frame rotations, or its pairs get unequal numbers of frames
  if (WINDOW != 2 ** COUNT_BITS || START_WINDOW != 2 ** START_BITS || START_WINDOW < 32
      || START_WINDOW > WINDOW) begin : window_check
    $error("WINDOW and START_WINDOW must be powers of two, 32 <= START_WINDOW <= WINDOW");
  end
  if (THRESHOLD_BIT > DIFFERENCE_BITS - 2 || START_THRESHOLD_BIT > DIFFERENCE_BITS - 2) begin : threshold_check
    $error("thresholds must not exceed the level at which the difference counters hold");
  end

  // Reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_cal or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];

  // Frame schedule
  // frame indexes the frame whose decisions the next edge takes. Its low three bits are the place
  // in the block, and bits 4:3 select s = 4, 1, 2, 3.
  logic [COUNT_BITS-1:0] frame, frame_next;
  logic                  settling;
  logic [2:0]            place;
  logic [1:0]            rotation, rotation_next;

  assign frame_next    = frame + 1'b1;
  assign place         = frame[2:0];
  assign rotation      = frame[4:3];
  assign rotation_next = frame_next[4:3];

  function automatic logic [3:0] late_mask(input logic [1:0] step);
    case (step)
      2'd0:    late_mask = 4'b0111;
      2'd1:    late_mask = 4'b0000;
      2'd2:    late_mask = 4'b0001;
      default: late_mask = 4'b0011;
    endcase
  endfunction

  always_ff @(posedge clk_cal or negedge reset_n) begin
    if (!reset_n) begin
      frame <= '0;
      late  <= 4'b0111;
    end else begin
      frame <= frame_next;
      late  <= late_mask(rotation_next);
    end
  end

  // ZCD2 events
  // Pair p runs from channel p+1 to p+2, pair 3 is the wrap 4 -> 1. The pair s-1 -> s is not
  // adjacent in time and sits out its block, and the first frame of a block follows a frame with
  // another mask. A counted pair has no event only when both channels changed sign the same way.
  logic [3:0] dec_previous;
  logic [3:0] changed;
  logic [3:0] pair_counted, pair_event;
  logic [1:0] skipped_pair;

  assign changed      = dec ^ dec_previous;
  assign skipped_pair = rotation + 2'd2;

  for (genvar p = 0; p < 4; p++) begin : pairs
    localparam int NEXT = (p + 1) % 4;
    assign pair_counted[p] = (place != 3'd0) && (skipped_pair != 2'(p));
    assign pair_event[p]   = pair_counted[p]
                             && !(changed[p] && changed[NEXT] && (dec[p] == dec[NEXT]));
  end

  // Debug copies of the last frame for the co-simulation, dropped by synthesis
  /* verilator lint_off UNUSEDSIGNAL */
  logic [3:0] frame_counted, frame_event;
  /* verilator lint_on UNUSEDSIGNAL */

  always_ff @(posedge clk_cal or negedge reset_n) begin
    if (!reset_n) begin
      dec_previous  <= 4'b0000;
      frame_counted <= 4'b0000;
      frame_event   <= 4'b0000;
    end else begin
      dec_previous  <= dec;
      frame_counted <= pair_counted;
      frame_event   <= pair_event;
    end
  end

  // Override synchronisers
  // A code bus caught mid-change reaches code only if two consecutive synchronised samples agree.
  // The agreement of the two stages is registered, so one edge later it says whether the second
  // stage still holds its previous value. This saves a third 28-bit stage, and the first stage
  // has a whole clk_cal period to settle before the comparison is taken.
  logic [1:0]       override_sync;
  logic [1:0][27:0] code_sync;
  logic             code_stable;
  logic             override, override_previous;

  always_ff @(posedge clk_cal or negedge reset_n) begin
    if (!reset_n) begin
      override_sync     <= 2'b00;
      override_previous <= 1'b0;
      code_sync         <= {2{CODE_MID}};
      code_stable       <= 1'b0;
    end else begin
      override_sync     <= {override_sync[0], cal_ovr};
      override_previous <= override_sync[1];
      code_sync         <= {code_sync[0], code_ovr};
      code_stable       <= (code_sync[0] == code_sync[1]);
    end
  end
  assign override = override_sync[1];

  // Search phases
  // The window of channel c ends at the frame whose low bits are all ones except for c in bits
  // 1:0, so the four own steps come one a frame. A window that spans whole 32-frame rotations gives
  // its two pairs equal numbers of counted frames wherever it starts. The common step follows in
  // the next four frames, one channel a frame, with its decision taken in the first. One shared
  // counter therefore moves every code, and no edge moves more than one code by one LSB.
  logic [1:0] channel;
  logic       group_end, own_step, common_phase;

  assign channel   = frame[1:0];
  assign group_end = settling ? (&frame[START_BITS-1:2]) : (&frame[COUNT_BITS-1:2]);
  assign own_step  = group_end && !override;

  always_ff @(posedge clk_cal or negedge reset_n) begin
    if (!reset_n)                       common_phase <= 1'b0;
    else if (own_step && channel == 2'd3) common_phase <= 1'b1;
    else if (channel == 2'd3)           common_phase <= 1'b0;
  end

  // Difference counters
  // Channel c counts up on an event of the pair into it and down on the pair out of it, so a
  // channel that samples late ends its window with a positive difference. A counter holds once its
  // two top bits differ (at 2^(DIFFERENCE_BITS-2) either way), and an override keeps it at zero.
  // Each bit toggles when every lower bit is one on an up count or zero on a down count.
  localparam int TOP = DIFFERENCE_BITS - 1;
  logic [3:0][DIFFERENCE_BITS-1:0] difference, difference_next;
  logic [3:0]                      late_channel, early_channel;

  for (genvar c = 0; c < 4; c++) begin : counters
    localparam int INTO = (c + 3) % 4;
    logic                       hold, up, down, positive_beyond, negative_beyond;
    logic [DIFFERENCE_BITS-1:0] toggle;
    assign hold = difference[c][TOP] ^ difference[c][TOP-1];
    assign up   = pair_event[INTO] && !pair_event[c] && !hold;
    assign down = pair_event[c] && !pair_event[INTO] && !hold;
    assign toggle[0] = up || down;
    for (genvar i = 1; i < DIFFERENCE_BITS; i++) begin : bits
      assign toggle[i] = (up && (&difference[c][i-1:0])) || (down && !(|difference[c][i-1:0]));
    end
    assign difference_next[c] = difference[c] ^ toggle;

    // Thresholds are powers of two, so each is a test of the high bits. A negative difference
    // lies within the threshold while they are all ones.
    assign positive_beyond = settling ? |difference_next[c][TOP-1:START_THRESHOLD_BIT]
                                      : |difference_next[c][TOP-1:THRESHOLD_BIT];
    assign negative_beyond = !(settling ? &difference_next[c][TOP-1:START_THRESHOLD_BIT]
                                        : &difference_next[c][TOP-1:THRESHOLD_BIT]);
    assign late_channel[c]  = !difference_next[c][TOP] && positive_beyond;
    assign early_channel[c] = difference_next[c][TOP] && negative_beyond;

    always_ff @(posedge clk_cal or negedge reset_n) begin
      if (!reset_n)                                         difference[c] <= '0;
      else if (override || (group_end && channel == 2'(c))) difference[c] <= '0;
      else                                                  difference[c] <= difference_next[c];
    end
  end

  // Ends of the range
  logic [3:0] at_zero, at_top;

  for (genvar c = 0; c < 4; c++) begin : ends
    assign at_zero[c] = (code[7*c +: 7] == 7'd0);
    assign at_top[c]  = (code[7*c +: 7] == 7'd127);
  end

  // Common step
  // All four codes move away from an end that one of them sits at, or else against drift, the
  // change of their sum since reset, the override or the last time a code sat at an end. Holding
  // drift within two keeps the mean within half an LSB of 64, or of the mean that the override or
  // the end left, so releasing the override moves no code.
  logic signed [3:0] drift;
  logic              raise_now, lower_now, raise_held, lower_held;

  assign raise_now = (|at_zero) ? !(|at_top) : (!(|at_top) && drift < -4'sd2);
  assign lower_now = (|at_top) ? !(|at_zero) : (!(|at_zero) && drift > 4'sd2);

  always_ff @(posedge clk_cal or negedge reset_n) begin
    if (!reset_n) begin
      raise_held <= 1'b0;
      lower_held <= 1'b0;
    end else if (channel == 2'd0) begin
      raise_held <= raise_now;
      lower_held <= lower_now;
    end
  end

  // Shared step
  // A late channel steps its code down, and a code at an end never steps further out.
  logic       up, down;
  logic [6:0] value, toggle, stepped;

  assign value = code[7*channel +: 7];
  assign up    = (own_step && early_channel[channel] && value != 7'd127)
              || (common_phase && !override && (channel == 2'd0 ? raise_now : raise_held));
  assign down  = (own_step && late_channel[channel] && value != 7'd0)
              || (common_phase && !override && (channel == 2'd0 ? lower_now : lower_held));
  assign toggle[0] = up || down;
  for (genvar i = 1; i < 7; i++) begin : code_bits
    assign toggle[i] = (up && (&value[i-1:0])) || (down && !(|value[i-1:0]));
  end
  assign stepped = value ^ toggle;

  always_ff @(posedge clk_cal or negedge reset_n) begin
    if (!reset_n)                                drift <= '0;
    else if (override || (|at_zero) || (|at_top)) drift <= '0;
    else if (up)                                 drift <= drift + 4'sd1;
    else if (down)                               drift <= drift - 4'sd1;
  end

  // Codes
  logic [27:0] code_next;

  for (genvar c = 0; c < 4; c++) begin : code_select
    assign code_next[7*c +: 7] = (override && code_stable) ? code_sync[1][7*c +: 7]
                               : (channel == 2'(c))        ? stepped
                               : code[7*c +: 7];
  end

  // Window length and settled flag
  // Start windows run after reset and after an override, until one of them moves no code. quiet counts windows without code movement and stops at eight. An override toggle, and
  // any change of the override bus while it is selected, counts as movement.
  logic       moved, window_moved, override_moved;
  logic [3:0] quiet;

  assign moved          = own_step && (up || down);
  assign override_moved = (override != override_previous) || (override && !code_stable);

  always_ff @(posedge clk_cal or negedge reset_n) begin
    if (!reset_n) begin
      code         <= CODE_MID;
      quiet        <= 4'd0;
      settling     <= 1'b1;
      window_moved <= 1'b0;
    end else begin
      code <= code_next;
      if (own_step) window_moved <= (channel != 2'd3) && (window_moved || moved);
      if (override)                          settling <= 1'b1;
      else if (own_step && channel == 2'd3 && !moved && !window_moved) settling <= 1'b0;
      if (override_moved || up || down)      quiet <= 4'd0;
      else if (group_end && channel == 2'd3 && !quiet[3]) quiet <= quiet + 1'b1;
    end
  end
  assign cal_done = quiet[3];

endmodule

`default_nettype wire
