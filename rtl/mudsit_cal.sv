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
  parameter int WINDOW = 65536,
  parameter int START_WINDOW = WINDOW / 16,
  parameter int START_THRESHOLD_BIT = 3,
  parameter int DIFFERENCE_BITS = 8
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
  localparam int START_BITS = $clog2(START_WINDOW);
  localparam logic [27:0] CODE_MID = {4{7'd64}};

  if (START_THRESHOLD_BIT > DIFFERENCE_BITS - 2) begin : threshold_check
    $error("the start threshold must not exceed the level at which the counters hold");
  end

  // A window must span whole 32-frame rotations, or its pairs get unequal numbers of frames
  if (WINDOW != 2 ** COUNT_BITS || START_WINDOW != 2 ** START_BITS || START_WINDOW < 32
      || START_WINDOW > WINDOW) begin : window_check
    $error("WINDOW and START_WINDOW must be powers of two, 32 <= START_WINDOW <= WINDOW");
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
  // Channels 1 and 3 take their own steps at one window end and channels 2 and 4 at the next, so
  // that no channel steps on a count that its neighbours' steps have made stale. Stepping all four
  // at once overshot in the mode where neighbours move apart, whose count difference changes twice
  // as fast, and left every code toggling. Two difference counters therefore serve the four
  // channels, one for channel 1 or 2 and one for channel 3 or 4, and their windows end in the two
  // frames before the low bits of frame roll over. The common step follows in the next four
  // frames, one channel a frame, with its decision taken in the first. One shared counter moves
  // every code, so no edge moves more than one code by one LSB.
  logic       group_end, own_step, common_phase, last_own;
  logic [1:0] turn, own_channel, channel;

  assign group_end   = settling ? (&frame[START_BITS-1:1]) : (&frame[COUNT_BITS-1:1]);
  assign own_step    = group_end && !override;
  assign last_own    = group_end && frame[0];
  assign own_channel = frame[0] ? {1'b1, turn[1]} : {1'b0, turn[0]};
  assign channel     = group_end ? own_channel : frame[1:0];

  always_ff @(posedge clk_cal or negedge reset_n) begin
    if (!reset_n) begin
      common_phase <= 1'b0;
      turn         <= 2'b00;
    end else begin
      if (own_step && frame[0])    common_phase <= 1'b1;
      else if (frame[1:0] == 2'd3) common_phase <= 1'b0;
      if (group_end && frame[0])   turn[1] <= !turn[1];
      else if (group_end)          turn[0] <= !turn[0];
    end
  end

  // Difference counters
  // The counter of channel c counts up on an event of the pair into c and down on the pair out of
  // it, so a channel that samples late ends its window with a positive difference. A counter holds
  // once its two top bits differ, at 2^(DIFFERENCE_BITS-2) either way, and an override keeps it at
  // zero. Each bit toggles when every lower bit is one on an up count or zero on a down count.
  // A long window's threshold is the holding level. A start window's is 2^START_THRESHOLD_BIT, a
  // test of the high bits, within which a negative count lies while they are all ones.
  localparam int TOP = DIFFERENCE_BITS - 1;
  logic [1:0][DIFFERENCE_BITS-1:0] difference, difference_next;
  logic [1:0]                      beyond, counted_up, counted_down;

  // Counter 0 serves channel 1 or 2, counter 1 channel 3 or 4; pair p runs from p+1 to p+2
  assign counted_up[0]   = turn[0] ? pair_event[0] && !pair_event[1]
                                   : pair_event[3] && !pair_event[0];
  assign counted_down[0] = turn[0] ? pair_event[1] && !pair_event[0]
                                   : pair_event[0] && !pair_event[3];
  assign counted_up[1]   = turn[1] ? pair_event[2] && !pair_event[3]
                                   : pair_event[1] && !pair_event[2];
  assign counted_down[1] = turn[1] ? pair_event[3] && !pair_event[2]
                                   : pair_event[2] && !pair_event[1];

  for (genvar k = 0; k < 2; k++) begin : counters
    logic                       hold, up, down;
    logic [DIFFERENCE_BITS-1:0] toggle;
    assign hold = difference[k][TOP] ^ difference[k][TOP-1];
    assign up   = counted_up[k] && !hold;
    assign down = counted_down[k] && !hold;
    assign toggle[0] = up || down;
    for (genvar i = 1; i < DIFFERENCE_BITS; i++) begin : bits
      assign toggle[i] = (up && (&difference[k][i-1:0])) || (down && !(|difference[k][i-1:0]));
    end
    assign difference_next[k] = difference[k] ^ toggle;
    assign beyond[k] = !settling ? difference_next[k][TOP] ^ difference_next[k][TOP-1]
                     : difference_next[k][TOP] ? !(&difference_next[k][TOP-1:START_THRESHOLD_BIT])
                     : |difference_next[k][TOP-1:START_THRESHOLD_BIT];

    always_ff @(posedge clk_cal or negedge reset_n) begin
      if (!reset_n)                                          difference[k] <= '0;
      else if (override || (group_end && frame[0] == 1'(k))) difference[k] <= '0;
      else                                                   difference[k] <= difference_next[k];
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
  // A late channel steps its code down when its count lies beyond the threshold at the window
  // end, and a code at an end never steps further out.
  logic       up, down, ending_beyond, ending_late;
  logic [6:0] value, toggle, stepped;

  assign value         = code[7*channel +: 7];
  assign ending_beyond = frame[0] ? beyond[1] : beyond[0];
  assign ending_late   = frame[0] ? !difference_next[1][TOP] : !difference_next[0][TOP];
  assign up    = (own_step && ending_beyond && !ending_late && value != 7'd127)
              || (common_phase && !override && (channel == 2'd0 ? raise_now : raise_held));
  assign down  = (own_step && ending_beyond && ending_late && value != 7'd0)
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
  // quiet counts windows without code movement and stops at eight. An override toggle, and any
  // change of the override bus while it is selected, counts as movement. Start windows run after
  // reset, an override or an own step, until two windows (a turn of every channel) pass without
  // movement. One quiet window is not enough, because it judges only two of the channels.
  logic       override_moved;
  logic [3:0] quiet;

  assign override_moved = (override != override_previous) || (override && !code_stable);

  always_ff @(posedge clk_cal or negedge reset_n) begin
    if (!reset_n) begin
      code     <= CODE_MID;
      quiet    <= 4'd0;
      settling <= 1'b1;
    end else begin
      code <= code_next;
      if (override_moved || (own_step && (up || down))) settling <= 1'b1;
      else if (quiet[1])                                settling <= 1'b0;
      if (override_moved || up || down)                 quiet <= 4'd0;
      else if (last_own && !quiet[3])                   quiet <= quiet + 1'b1;
    end
  end
  assign cal_done = quiet[3];

endmodule

`default_nettype wire
