// Self-checking bench of tdc_logic against a timing model of the launch pair, rings, arbiters and re-arm.
`timescale 1ps / 1ps

module tdc_rings (
  input  logic       rst_n,
  input  logic       ref_clk,
  input  logic       stop,
  input  logic       arm_n,
  input  logic       park,
  input  logic       fire,
  output logic       ref_b,
  output logic       stop_b,
  output logic       en_s,
  output logic       en_f,
  output logic [6:0] ts,
  output logic       clk_s,
  output logic [6:0] catch,
  output logic       strobe,
  output logic       load,
  output logic       load_late,
  output logic       clr
);

  localparam int SLOW_STAGE        = 350;
  localparam int FAST_STAGE        = 335;
  localparam int INPUT_BUFFER      = 50;
  localparam int LAUNCH            = 100;
  localparam int PARK              = 100;
  localparam int COUNTER_BUFFER    = 100;  // tap sample 6 to CLK_S
  localparam int LOAD_DELAY        = 3500;  // FIRE to LOAD through delay cells
  localparam int VALID_DELAY       = 1300;  // LOAD to LOAD_LATE through delay cells
  localparam int PARK_DELAY        = 700;   // PARK to the re-arm gate through two delay cells
  localparam int FALSE_CATCH_AFTER = 2500;
  localparam logic [6:0] REST      = 7'b1010101;  // tap 0 is bit 0

  // The tap samples lag the slow taps more on a falling tap than on a rising one (the tap buffers see slow
  // starved edges), and the strobe gates and the arbiters follow the kit cells' corner. Typical values here;
  // the bench sets each corner's.
  int arbiter_delay     = 700;
  int sample_rise       = 337;  // slow tap falling to its sample rising
  int sample_fall       = 196;  // slow tap rising to its sample falling
  int window_delay      = 140;  // tap sample to window
  int strobe_delay      = 250;  // window to STROBE
  bit force_false_catch = 1'b0;

  logic [6:0] slow = REST;
  logic [6:0] fast = REST;
  logic       park_late = 1'b0;
  int         slow_edges[7];
  int         fast_edges[7];
  bit         stop_late = 1'b0;
  longint     launched_at = 0;  // EN_S rising edge of this conversion
  longint     ref_rose_at = -1;
  longint     strobe_rose_at = 0;
  int         launch_errors = 0;

  initial begin
    ref_b     = 1'b0;
    stop_b    = 1'b0;
    en_s      = 1'b0;
    en_f      = 1'b0;
    ts        = ~REST;
    clk_s     = !REST[6];
    catch     = '0;
    strobe    = 1'b0;
    load      = 1'b0;
    load_late = 1'b0;
    for (int k = 0; k < 7; k++) begin
      slow_edges[k] = 0;
      fast_edges[k] = 0;
    end
  end

  // INPUT BUFFERS
  always @(ref_clk) ref_b <= #INPUT_BUFFER ref_clk;
  always @(stop) stop_b <= #INPUT_BUFFER stop;

  // LAUNCH PAIR
  // ARM_N high clears both EN and holds them low; armed, REF high sets EN_S and STOP high sets EN_F. The
  // inputs act as levels, so arming while REF or STOP is high would launch at once.
  always @(posedge ref_b) ref_rose_at = $time;

  always @(posedge arm_n) begin
    en_s <= #PARK 1'b0;
    en_f <= #PARK 1'b0;
  end

  always @(ref_b or arm_n) if (!arm_n && ref_b) en_s <= #LAUNCH 1'b1;
  always @(stop_b or arm_n) if (!arm_n && stop_b) en_f <= #LAUNCH 1'b1;

  always @(negedge arm_n)
    if (rst_n && (ref_b || stop_b)) begin
      launch_errors++;
      $display("FAIL launch: ARM_N fell with REF %b STOP %b at %0t ps", ref_b, stop_b, $time);
    end

  always @(posedge en_s) begin
    launched_at = $time;
    if ($time != ref_rose_at + LAUNCH) begin
      launch_errors++;
      $display("FAIL launch: EN_S rose %0d ps after the last REF edge", $time - ref_rose_at);
    end
  end

  // RINGS
  always @(slow[6] or en_s) slow[0] <= #SLOW_STAGE !(slow[6] && en_s);
  always @(fast[6] or en_f) fast[0] <= #FAST_STAGE !(fast[6] && en_f);

  for (genvar i = 1; i < 7; i++) begin : stage
    always @(slow[i-1]) slow[i] <= #SLOW_STAGE !slow[i-1];
    always @(fast[i-1]) fast[i] <= #FAST_STAGE !fast[i-1];
  end

  // Inertial, as the tap buffers are: a park can leave a slow tap pulse shorter than the difference of the two
  // delays, which must not leave its sample inverted.
  for (genvar k = 0; k < 7; k++) begin : sample
    always @(slow[k]) begin
      #(slow[k] ? sample_fall : sample_rise);
      ts[k] = !slow[k];
    end
  end

  // ARBITERS
  // A fast ring that has not launched 2.5 ns after the slow one makes every arbiter report a false catch on its
  // second slow edge, which looks like a clean catch at stage 8.
  always @(posedge en_s) begin
    stop_late = 1'b0;
    #FALSE_CATCH_AFTER stop_late = !en_f;
  end

  for (genvar k = 0; k < 7; k++) begin : arbiter
    always @(slow[k])
      if (!clr) begin
        slow_edges[k]++;
        if (slow_edges[k] == 2 && fast_edges[k] == 0 && (stop_late || force_false_catch))
          catch[k] <= #arbiter_delay 1'b1;
      end

    always @(fast[k])
      if (!clr) begin
        fast_edges[k]++;
        if (fast_edges[k] > slow_edges[k]) catch[k] <= #arbiter_delay 1'b1;
      end
  end

  always @(posedge clr) begin
    catch <= '0;
    for (int k = 0; k < 7; k++) begin
      slow_edges[k] = 0;
      fast_edges[k] = 0;
    end
  end

  always @(ts[6]) clk_s <= #COUNTER_BUFFER ts[6];

  // STROBE
  // As in the converter: window k rises on the falling sample of tap k + 3 while sample k - 1 is low and of
  // tap k + 4 while it is high, which is the fourth or fifth stage after a catch on tap k. A catch in its
  // window lets the window's rising edge through, and STROBE holds itself high until the catch lines clear.
  logic [6:0] window = '0;

  for (genvar k = 0; k < 7; k++) begin : windows
    always @(ts[(k + 6) % 7] or ts[(k + 3) % 7] or ts[(k + 4) % 7])
      window[k] <= #window_delay ts[(k + 6) % 7] ? !ts[(k + 4) % 7] : !ts[(k + 3) % 7];
  end

  always @(catch or window)
    if (|(catch & window)) strobe <= #strobe_delay 1'b1;
    else if (!(|catch))    strobe <= #strobe_delay 1'b0;

  always @(posedge strobe) strobe_rose_at = $time;

  // LOAD AND RE-ARM
  // The re-arm gate waits for PARK, both EN low and both rings at rest, as in the converter; reset holds it.
  always @(fire) load <= #LOAD_DELAY fire;
  always @(load) load_late <= #VALID_DELAY load;
  always @(park) park_late <= #PARK_DELAY park;

  assign clr = !rst_n || (park_late && !en_s && !en_f && slow === REST && fast === REST);

endmodule

module tb_tdc_logic;

  localparam int REF_PERIOD   = 38462;
  localparam int LSB          = 15;
  localparam int STAGE        = 350;
  localparam int OVERFLOW_TAP = 73;     // slow stage of the overflow count
  localparam int LATE_TAP     = 5;      // slow stage of the late-STOP check
  localparam int REARM_MARGIN = 4000;
  localparam int VALID_SETUP  = 1000;
  localparam int WINDOW       = 3 * STAGE;

  logic       rst_n;
  logic       ref_clk = 1'b0;
  logic       stop = 1'b0;
  logic       ref_b;
  logic       stop_b;
  logic       en_s;
  logic       en_f;
  logic [6:0] ts;
  logic       clk_s;
  logic [6:0] catch;
  logic       strobe;
  logic       load;
  logic       load_late;
  logic       clr;
  logic [5:0] code;
  logic       overflow;
  logic       valid;
  logic       park;
  logic       fire;
  logic       arm_n;

  tdc_rings model (.*);
  tdc_logic dut (.*);

  int     failures        = 0;
  int     unknown_outputs = 0;
  int     conversions     = 0;
  bit     have_result     = 1'b0;
  int     last_code;
  bit     last_overflow;
  int     stop_interval;
  bit     stop_present;
  int     counter_error   = 0;  // +1 or -1: captured counter near its edge reads its neighbour
  int     disturbed       = 0;
  longint code_moved_at   = 0;
  longint armed_at        = 0;
  int     clears          = 0;

  task automatic fail(input string label, input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL %s: %s at %0t ps (code %0d overflow %b valid %b park %b fire %b)", label, what, $time, code,
               overflow, valid, park, fire);
  endtask

  always @(posedge ref_clk)
    if (stop_present) begin
      #stop_interval stop = 1'b1;
      #3000 stop = 1'b0;
    end

  // VALID AFTER CODE
  always @(code or overflow) code_moved_at = $time;

  always @(posedge valid)
    if ($time - code_moved_at < VALID_SETUP) fail("valid", "VALID rose less than 1 ns after CODE moved");

  always @(negedge arm_n) armed_at = $time;
  always @(posedge clr) clears++;

  // COUNTERS NEAR THEIR EDGES
  // The tap-6 counters change a clock-to-output delay after their edge, so a counter captured within three
  // stages of its own edge may read either neighbour. The decode must use the other one; the bench makes the
  // one near its edge wrong. Edge k of slow tap 6 is at stage 7k: odd k count falls, even k count rises.
`ifndef GATES
  function automatic logic [2:0] johnson_step(input logic [2:0] j, input int steps);
    johnson_step = j;
    for (int n = 0; n < (steps + 6) % 6; n++) johnson_step = {johnson_step[1:0], !johnson_step[2]};
  endfunction

  always @(posedge strobe)
    if (counter_error != 0) begin
      longint since;
      longint nearest[2];
      nearest = '{1000000, 1000000};
      since = $time - model.launched_at - (model.sample_rise + model.sample_fall) / 2 - model.COUNTER_BUFFER;
      for (int k = 1; k <= 11; k++) begin
        longint distance;
        distance = since - 7 * k * STAGE;
        if (distance < 0) distance = -distance;
        if (distance < nearest[k % 2]) nearest[k % 2] = distance;
      end
      #1;
      if (nearest[1] < WINDOW) begin
        dut.falls_q = johnson_step(dut.falls_q, counter_error);
        disturbed++;
      end
      if (nearest[0] < WINDOW) begin
        dut.rises_q = johnson_step(dut.rises_q, counter_error);
        disturbed++;
      end
    end
`endif

  // ONE CONVERSION PER REF PERIOD
  task automatic convert(input int interval, input bit present, input bit false_catch, input int arbiter,
                         input string label);
    longint start;
    int     clears_before;
    int     catch_stage;
    longint overflow_at;
    int     want_code;
    bit     want_overflow;

    // A STOP later than the check at stage 5, or none, is an overflow, and so is a catch after stage 64.
    catch_stage = interval / LSB + 1;
    overflow_at = model.LAUNCH + OVERFLOW_TAP * STAGE + model.sample_rise;
    if (present && interval < LATE_TAP * STAGE + model.sample_rise && catch_stage <= 64) begin
      want_code     = catch_stage - 1;
      want_overflow = 1'b0;
    end else begin
      want_code     = 63;
      want_overflow = 1'b1;
    end
    stop_interval           = interval;
    stop_present            = present;
    model.force_false_catch = false_catch;
    model.arbiter_delay     = arbiter;

    // reader on the REF edge sees the previous result, and the launch is armed in time
    if (have_result) begin
      if (valid !== 1'b1) fail(label, "valid low at the next REF edge");
      if (code !== 6'(last_code) || overflow !== last_overflow) fail(label, "previous result lost");
    end else if (valid !== 1'b0) fail(label, "valid high before any result");
    if (arm_n !== 1'b0) fail(label, "launch not armed at the REF edge");
    else if ($time - armed_at < REARM_MARGIN) fail(label, "re-arm less than 4 ns before the REF edge");

    start         = $time;
    clears_before = clears;
    ref_clk       = 1'b1;
    fork
      #(REF_PERIOD / 2) ref_clk = 1'b0;
    join_none
    #100;
    if (have_result && valid !== 1'b1) fail(label, "valid fell with the REF edge");

    while (fire !== 1'b1 && $time < start + 32000) #10;
    if (fire !== 1'b1) fail(label, "no result");
    else begin
      if ($time > start + overflow_at + 200) fail(label, "result after the overflow count");
      // the overflow flop reads STROBE, so the strobe of a code keeps a stage of setup to the overflow edge
      if (!want_overflow && model.strobe_rose_at > start + overflow_at - STAGE)
        fail(label, "strobe less than a stage before the overflow count");
      if (valid !== 1'b0) fail(label, "valid still high before its own result");
      #300;
      if (arm_n !== 1'b1 || en_s !== 1'b0 || en_f !== 1'b0) fail(label, "FIRE did not park the launch");
      while (load !== 1'b1 && $time < start + REF_PERIOD - 2000) #10;
      #200;
      if (park !== 1'b1) fail(label, "park low after load");

      while (valid !== 1'b1 && $time < start + REF_PERIOD - 2000) #10;
      if (valid !== 1'b1) fail(label, "no valid");
      if (code !== 6'(want_code) || overflow !== want_overflow)
        fail(label, $sformatf("expected code %0d overflow %b", want_code, want_overflow));

      while (clears == clears_before && $time < start + REF_PERIOD - 1000) #10;
      if (clears == clears_before) fail(label, "no re-arm");
      while (clr !== 1'b0 && $time < start + REF_PERIOD - 1000) #10;
      if (park !== 1'b0 || fire !== 1'b0) fail(label, "park or fire not cleared by clr");
    end

    last_code     = want_code;
    last_overflow = want_overflow;
    have_result   = 1'b1;
    conversions++;
    #(start + REF_PERIOD - $time);
  endtask

  // CORNERS
  // Tap sample rise and fall, window and strobe delays of the converter's strobe at ff, tt and ss (its bench),
  // each with four catch latencies from before the window opens (one stage at ff and tt) to its end. At ss the
  // window opens 1.9 stages after a catch on a falling tap (the sample of that tap rises late); the arbiter
  // takes 2.5 to 3.1 stages there.
  task automatic set_corner(input int corner);
    int rise[3]   = '{246, 337, 450};
    int fall[3]   = '{136, 196, 250};
    int window[3] = '{100, 140, 210};
    int after[3]  = '{195, 253, 400};
    model.sample_rise  = rise[corner];
    model.sample_fall  = fall[corner];
    model.window_delay = window[corner];
    model.strobe_delay = after[corner];
  endtask

  // STIMULUS
  initial begin
    string      corner_names[3];
    int         latencies[3][4];
    int         error_cases[2];
    logic [10:0] outputs;

    corner_names = '{"ff", "tt", "ss"};
    latencies    = '{'{350, 700, 1050, 1250}, '{350, 700, 1050, 1350}, '{700, 900, 1100, 1450}};
    error_cases  = '{1, -1};
    set_corner(1);

    // reset with inputs idle
    rst_n = 1'b0;
    #3000;
    if (arm_n !== 1'b1) fail("reset", "launch armed during reset");
    #2000 rst_n = 1'b1;
    #2000;
    outputs = {code, overflow, valid, park, fire, arm_n};
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
    if (outputs !== 11'b0) fail("reset", "outputs not cleared, or launch not armed");
    #5000;

    // Every catch stage from 1 to 75 at each corner and catch latency, with each neighbour on the counter near
    // its edge. A catch of one stage latency comes before its window at tt, so STROBE follows the catch line
    // there; the code must still be right.
    for (int c = 0; c < 3; c++) begin
      set_corner(c);
      for (int l = 0; l < 4; l++)
        foreach (error_cases[e]) begin
          counter_error = error_cases[e];
          for (int s = 1; s <= 75; s++)
            convert((s - 1) * LSB + 7, 1'b1, 1'b0, latencies[c][l],
                    $sformatf("%s stage %0d latency %0d error %0d", corner_names[c], s, latencies[c][l],
                              counter_error));
        end
    end
    counter_error = 0;

    // missing and late STOP, each followed by a normal code
    for (int c = 0; c < 3; c++) begin
      set_corner(c);
      convert(0, 1'b0, 1'b0, 700, $sformatf("%s missing stop", corner_names[c]));
      convert(31 * LSB + 7, 1'b1, 1'b0, 700, "code 31 after missing stop");
      convert(2300, 1'b1, 1'b0, 700, $sformatf("%s stop at 2.3 ns", corner_names[c]));
      convert(2300, 1'b1, 1'b1, 700, $sformatf("%s stop at 2.3 ns, false catch", corner_names[c]));
      convert(5 * LSB + 7, 1'b1, 1'b0, 700, "code 5 after late stop");
      convert(2600, 1'b1, 1'b0, 700, $sformatf("%s stop at 2.6 ns", corner_names[c]));
      convert(0 * LSB + 7, 1'b1, 1'b0, 700, "code 0 after late stop");
      convert(1 * LSB + 7, 1'b1, 1'b0, 700, "code 1 after late stop");
      convert(70 * LSB + 7, 1'b1, 1'b0, 700, "overflow");
      convert(1 * LSB + 7, 1'b1, 1'b0, 700, "code 1 after overflow");
    end

    // the reader on the next REF edge sees the last result
    stop_present = 1'b0;
    if (valid !== 1'b1 || code !== 6'(last_code) || overflow !== last_overflow) fail("end", "last result lost");

    failures = failures + model.launch_errors;
    $display("checked %0d conversions, %0d captured counters disturbed", conversions, disturbed);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0) $fatal(1, "logic bench failed");
    $finish;
  end

endmodule
