// Arming, capture, decode and hand-off of one conversion of the Vernier rings.
module tdc_logic (
  input  logic       rst_n,
  input  logic       ref_b,
  input  logic       stop_b,
  input  logic       en_s,
  input  logic       en_f,
  input  logic [6:0] catch,
  input  logic       strobe,
  input  logic [6:0] ts,
  input  logic       clk_s,
  input  logic       load,
  input  logic       load_late,
  input  logic       clr,
  output logic [5:0] code,
  output logic       overflow,
  output logic       valid,
  output logic       park,
  output logic       fire,
  output logic       arm_n
);

  logic       rearm;
  logic [2:0] tap6_falls;  // Johnson count of rising ts[6]
  logic [2:0] tap6_rises;  // Johnson count of falling ts[6]
  logic       late;
  logic       accept;
  logic       captured;
  logic       take;
  logic       ovf;
  logic       armed;
  logic [6:0] catch_q;
  logic [6:0] ts_q;
  logic [2:0] falls_q;
  logic [2:0] rises_q;
  logic       valid_clear;

  assign rearm = clr | !rst_n;

  // ARMING
  // The launch pair takes REF and STOP as levels, so it is armed only while both are low: a re-arm that
  // ends while REF is still high waits for REF to fall and launches on the next rising edge.
  always_latch
    if (fire || !rst_n)         armed = 1'b0;
    else if (!ref_b && !stop_b) armed = !clr;

  assign arm_n = !armed;

  // TAP 6 COUNTERS
  // CLK_S is tap sample 6 through the counter clock buffer. The strobe takes its timing from the tap
  // samples, so each of them carries the same load: a capture flop, a rest-detector gate and one more input.
  tdc_johnson falls_count (.clk(clk_s),  .clear(rearm), .count(tap6_falls));
  tdc_johnson rises_count (.clk(!clk_s), .clear(rearm), .count(tap6_rises));

  // LATE STOP CHECK
  // Tap 4 falls at slow stage 5. A STOP that has not launched the fast ring by then is late or missing, and its
  // arbiters can report a false catch, so its strobe is ignored and the conversion runs to overflow. EN_F stays
  // high from its launch until FIRE, so in a normal conversion this flop never moves.
  always_ff @(posedge ts[4] or posedge rearm)
    if (rearm) late <= 1'b0;
    else       late <= late | (!en_f && !fire);

  assign accept = !late;

  // CAPTURE
  // A strobe after the overflow count is ignored, because FIRE has begun to park the rings by then.
  assign take = accept && !ovf && !captured;

  always_ff @(posedge strobe or posedge rearm)
    if (rearm)     captured <= 1'b0;
    else if (take) captured <= 1'b1;

  // STROBE rises once in a conversion, so the capture needs no enable, which would slow the decode.
  always_ff @(posedge strobe) begin
    catch_q <= catch;
    ts_q    <= ts;
    falls_q <= tap6_falls;
    rises_q <= tap6_rises;
  end

  // OVERFLOW
  // Slow tap 2 falls at stage 73, three stages after the fifth rise of tap 6 has set the rises count to five
  // (Johnson 100). The strobe of the last code, a catch at stage 64, comes by stage 71, so it is in by then.
  // STROBE stays high once it has risen, so an accepted strobe holds the overflow off without waiting for the
  // capture flop.
  logic at_overflow;

  assign at_overflow = tap6_rises == 3'b100 && !captured && !(strobe && accept);

  always_ff @(posedge ts[2] or posedge rearm)
    if (rearm)            ovf <= 1'b0;
    else if (at_overflow) ovf <= 1'b1;

  assign fire = captured | ovf;

  // DECODE
  // The stage count at the strobe is 14 * lap + q, with q from the tap pattern (-3 to 10) and the lap from the
  // tap-6 counter that is at least four stages from its own edge. STROBE rises on the ring's own edges, so the
  // count it captures is three to five stages past the catch stage, and the decode takes one to seven. The
  // catch stage less one is the last stage congruent to the first catching tap g at or before the count less
  // AHEAD, 7 * (2 * lap + m) + g with m = floor((q - AHEAD - g) / 7); with all seven taps caught it is the count
  // less AHEAD + 6. Every term is one-hot, so the decode is a few levels of AND-OR: m from g and a phase range,
  // the lap sum 2 * lap + m, and the code from the lap sum and g.
  localparam int AHEAD = 2;

  logic [6:0]  turned;   // taps that have toggled an odd number of times
  logic        window;   // phase 4 to 10, where the rises counter is settled
  logic [6:0]  first;    // first catching tap
  logic        all;      // all seven taps caught
  logic [6:0]  tap;      // first catching tap, or the phase mod 7 with all seven caught
  logic [5:0]  lap;
  logic [3:0]  m;        // one-hot, m = -2 to 1
  logic [13:0] lap_sum;  // one-hot, 2 * lap + m = -2 to 11
  logic [6:0]  decoded;  // bit 6 is out of range
  logic        none;

  assign turned = ts_q ^ 7'b0101010;
  assign window = turned[3];

  assign first = catch_q & ~{catch_q[5:0], catch_q[6]};
  assign all   = &catch_q;
  assign none  = !(|catch_q);

  // With all seven caught the tap is the phase less AHEAD + 6, mod 7; the phase mod 7 is where two
  // neighbouring taps differ.
  assign tap = first | {7{all}} & rotate_down(turned ^ {turned[5:0], !turned[6]}, AHEAD + 6);

  // m from the range of q that gives it, for each tap
  always_comb begin
    m = '0;
    for (int v = 0; v < 4; v++) begin
      for (int g = 0; g < 7; g++)
        if (q_low(v - 2, g) <= q_high(v - 2, g))
          m[v] = m[v] || (first[g] && q_within(turned, q_low(v - 2, g), q_high(v - 2, g)));
      if (q_low(v - 2, 6) <= q_high(v - 2, 6))
        m[v] = m[v] || (all && q_within(turned, q_low(v - 2, 6), q_high(v - 2, 6)));
    end
  end

  assign lap = window ? johnson_onehot(rises_q) : johnson_onehot(falls_q);

  always_comb begin
    lap_sum = '0;
    for (int k = 0; k < 6; k++)
      for (int v = 0; v < 4; v++)
        if (lap[k] && m[v]) lap_sum[2 * k + v] = 1'b1;
  end

  always_comb begin
    decoded = '0;
    for (int s = 0; s < 14; s++)
      for (int g = 0; g < 7; g++)
        if (lap_sum[s] && tap[g]) decoded = decoded | code_of(s - 2, g);
  end

  // RESULT
  always_ff @(posedge load or negedge rst_n)
    if (!rst_n) begin
      code     <= '0;
      overflow <= 1'b0;
    end else begin
      code     <= decoded[5:0] | {6{ovf || none}};
      overflow <= decoded[6] || ovf || none;
    end

  // VALID follows LOAD_LATE, a delayed copy of LOAD, so CODE has settled before it rises. It is cleared from
  // the next launch until its own result, so a reader on the next REF edge still sees it.
  assign valid_clear = !rst_n || (en_s && !fire);

  always_ff @(posedge load_late or posedge valid_clear)
    if (valid_clear) valid <= 1'b0;
    else             valid <= 1'b1;

  always_ff @(posedge load or posedge rearm)
    if (rearm) park <= 1'b0;
    else       park <= 1'b1;

  // LOOKUP TABLES
  function automatic logic [5:0] johnson_onehot(input logic [2:0] j);
    johnson_onehot[0] = !j[0] && !j[2];
    johnson_onehot[1] = j[0] && !j[1];
    johnson_onehot[2] = j[1] && !j[2];
    johnson_onehot[3] = j[2] && j[0];
    johnson_onehot[4] = j[1] && !j[0];
    johnson_onehot[5] = j[2] && !j[1];
  endfunction

  // Lowest and highest q in -3 to 10 with floor((q - AHEAD - g) / 7) = m
  function automatic int q_low(input int m, input int g);
    q_low = 7 * m + AHEAD + g < -3 ? -3 : 7 * m + AHEAD + g;
  endfunction

  function automatic int q_high(input int m, input int g);
    q_high = 7 * m + 6 + AHEAD + g > 10 ? 10 : 7 * m + 6 + AHEAD + g;
  endfunction

  // Bit i of the result is bit i + n of t, mod 7
  function automatic logic [6:0] rotate_down(input logic [6:0] t, input int n);
    for (int i = 0; i < 7; i++) rotate_down[i] = t[(i + n) % 7];
  endfunction

  // q is in low to high. Phases (q mod 14) run round the Johnson pattern of the taps, where each tap or its
  // complement marks seven neighbouring phases, so a range of phases is two literals.
  function automatic logic q_within(input logic [6:0] t, input int low, input int high);
    int first_phase;
    int last_phase;
    first_phase = (low + 14) % 14;
    last_phase  = (high + 14) % 14;
    if (high - low == 6)     q_within = half(t, first_phase);
    else if (high - low < 6) q_within = half(t, first_phase) && half(t, (last_phase + 8) % 14);
    else                     q_within = half(t, first_phase) || half(t, (last_phase + 8) % 14);
  endfunction

  // Phases x to x + 6 (mod 14)
  function automatic logic half(input logic [6:0] t, input int x);
    if (x >= 1 && x <= 7) half = t[x - 1];
    else                  half = !t[(x + 6) % 14];
  endfunction

  // Code and out-of-range bit for lap sum s and tap g
  function automatic logic [6:0] code_of(input int s, input int g);
    int stage;
    stage = 7 * s + g;
    if (stage < 0)       code_of = 7'd0;
    else if (stage > 63) code_of = 7'h7f;
    else                 code_of = 7'(stage);
  endfunction

endmodule

// Three-flop Johnson counter, six states, one bit changing at a time.
module tdc_johnson (
  input  logic       clk,
  input  logic       clear,
  output logic [2:0] count
);

  always_ff @(posedge clk or posedge clear)
    if (clear) count <= '0;
    else       count <= {count[1:0], !count[2]};

endmodule
