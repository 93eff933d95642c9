`timescale 1ns / 1ps

module seq_bench;

  localparam real T_CLK = 250.0;
  localparam real T_READY_MAX = 20000.0;
  localparam real SETTLED = 0.995;
  localparam int LATE_TICKS = int'(T_READY_MAX / (T_CLK / 2));
  localparam int SYNC_EDGES = 2;
  // the sequencer's counts, held here and not read from the design: KICK and BOOST for 16 cycles,
  // READY 48 cycles after the synchronizer's two edges
  localparam int N_BOOST = 16;
  localparam int N_READY = 48;
  localparam int RANDOM_PULSES = 200;
  localparam int SEED = 7;
  localparam int TRIM_SEED = 11;
  // the held code while EN is low and until the latch: the untrimmed tap
  localparam logic [5:0] TRIM_IDLE = 6'd32;

  localparam int LATE = 0;
  localparam int UNSETTLED = 1;
  localparam int READY_EN_LOW = 2;
  localparam int KICK_WRONG = 3;
  localparam int BOOST_WRONG = 4;
  localparam int X_KICK = 5;
  localparam int X_BOOST = 6;
  localparam int X_READY = 7;
  localparam int READY_WRONG = 8;
  localparam int X_TQ = 9;
  localparam int TQ_WRONG = 10;
  localparam int KINDS = 11;

  logic clk, en, clk_run;
  logic [5:0] trim;
  wire kick, boost, ready;
  wire [5:0] tq;

  nr_seq dut (.clk(clk), .en(en), .trim(trim), .kick(kick), .boost(boost), .ready(ready), .tq(tq));

  string case_name = "power-up";
  int failures, case_failures, checks;
  int ready_rises, clock_stops;
  bit active[KINDS];
  bit en_fell;

  // wake-up model of model/needref.va, solved exactly between edges of en, with the power-down
  // clamps taken as instant: EN high, tau_wake dx/dt = 1 - x and m holds the highest x, decaying
  // with tau_recover; EN low, x = -pd_depth m (a negative pd_depth keeps part of the wake-up);
  // VREF over its final value is max(x, 0)^n_wake while EN is high and 0 while it is low
  real tau_ns, n_wake, pd_depth, recover_ns;
  real x_start = 0.0, m_start = 0.0, t_start = 0.0;
  bit on;

  function automatic real held(input real t);
    return m_start * $exp(-(t - t_start) / recover_ns);
  endfunction

  function automatic real wake_state(input real t);
    if (!on) return -pd_depth * held(t);
    return 1.0 + (x_start - 1.0) * $exp(-(t - t_start) / tau_ns);
  endfunction

  function automatic real memory(input real t);
    real x;
    x = wake_state(t);
    return (on && x > held(t)) ? x : held(t);
  endfunction

  function automatic real wake(input real t);
    real x;
    x = wake_state(t);
    return (on && x > 0.0) ? x ** n_wake : 0.0;
  endfunction

  always @(en) begin : edge_of_en
    real x, m;
    x = wake_state($realtime);
    m = memory($realtime);
    x_start = x;
    m_start = m;
    t_start = $realtime;
    on = en === 1'b1;
  end

  // clock; a stopped clock holds its level, and READY's 20 us count only the time it runs
  int run_ticks, edges;
  realtime last_edge = -1.0;
  realtime t_rise;

  always #(T_CLK / 2)
    if (clk_run) begin
      clk = ~clk;
      if (en === 1'b1) run_ticks++;
    end

  // the code on TRIM at the edge where the synchronizer passes EN
  logic [5:0] latched;

  always @(posedge clk) begin
    last_edge = $realtime;
    if (en === 1'b1) edges++;
    if (en === 1'b1 && edges == SYNC_EDGES) latched = trim;
  end

  always @(posedge en) begin
    run_ticks = 0;
    edges = 0;
    t_rise = $realtime;
  end

  always @(negedge en) en_fell = 1;

  // judging: a failure counts once until its condition clears
  task automatic fail(input string what);
    failures++;
    case_failures++;
    $display("FAIL %0.3f us %s: %s", $realtime / 1000.0, case_name, what);
  endtask

  function automatic bit judge(input int kind, input bit bad);
    judge = bad && !active[kind];
    active[kind] = bad;
    checks++;
  endfunction

  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  function automatic bit known_code(input logic [5:0] value);
    return !$isunknown(value);
  endfunction

  task automatic check_outputs;
    real x;
    logic expect_boost, expect_ready;
    logic [5:0] expect_tq;
    if (!en_fell) return;
    x = wake($realtime);
    expect_boost = en === 1'b1 && edges >= SYNC_EDGES && edges < SYNC_EDGES + N_BOOST;
    expect_ready = en === 1'b1 && edges >= SYNC_EDGES + N_READY;
    expect_tq = (en === 1'b1 && edges >= SYNC_EDGES) ? latched : TRIM_IDLE;

    if (judge(X_KICK, !known(kick))) fail($sformatf("KICK is %b", kick));
    if (judge(X_BOOST, !known(boost))) fail($sformatf("BOOST is %b", boost));
    if (judge(X_READY, !known(ready))) fail($sformatf("READY is %b", ready));
    if (judge(READY_EN_LOW, ready === 1'b1 && en !== 1'b1)) fail("READY high with EN low");
    if (judge(UNSETTLED, ready === 1'b1 && x < SETTLED))
      fail($sformatf("READY high with VREF at %.3f %% of final", 100.0 * x));
    if (judge(LATE, en === 1'b1 && run_ticks >= LATE_TICKS && ready !== 1'b1))
      fail("READY not high 20 us of running clock after EN rose");
    if (judge(KICK_WRONG, known(kick) && kick !== expect_boost))
      fail($sformatf("KICK %b after %0d clock edges", kick, edges));
    if (judge(BOOST_WRONG, known(boost) && boost !== expect_boost))
      fail($sformatf("BOOST %b after %0d clock edges", boost, edges));
    if (judge(READY_WRONG, known(ready) && ready !== expect_ready))
      fail($sformatf("READY %b after %0d clock edges", ready, edges));
    if (judge(X_TQ, !known_code(tq))) fail($sformatf("TQ is %b with TRIM %b", tq, trim));
    if (judge(TQ_WRONG, known_code(tq) && tq !== expect_tq))
      fail($sformatf("TQ %0d after %0d clock edges, expected %0d (TRIM %b)", tq, edges, expect_tq, trim));
  endtask

  initial begin
    #10;
    forever begin
      check_outputs();
      #50;
    end
  end

  always @(negedge en) #0.25 check_outputs();

  always @(posedge ready) begin
    check_outputs();
    ready_rises++;
    if (case_name != "random")
      $display("case %s: READY %0.3f us after EN rose, VREF at %.3f %% of final",
               case_name, ($realtime - t_rise) / 1000.0, 100.0 * wake($realtime));
  end

  // outputs move only on a rising clock edge or on EN falling, so they hold while CLK is stopped
  always @(kick or boost or ready or tq)
    if (en_fell && en === 1'b1 && $realtime != last_edge)
      fail("an output moved without a clock edge");

  // parameters from the fit: name value lines, # comments
  localparam int N_PARAMS = 4;
  string param_names[N_PARAMS] = '{"tau_wake", "n_wake", "pd_depth", "tau_recover"};

  task automatic read_params;
    string path, line, name, rest;
    real value;
    real values[N_PARAMS];
    int found[N_PARAMS];
    int fd, got;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while ($fgets(line, fd)) begin
      got = $sscanf(line, "%s %g %s", name, value, rest);
      if (got <= 0 || name.substr(0, 0) == "#") continue;
      if (got != 2) $fatal(1, "%s: garbled line: %s", path, line);
      for (int i = 0; i < N_PARAMS; i++)
        if (name == param_names[i]) begin
          found[i]++;
          values[i] = value;
        end
    end
    $fclose(fd);
    for (int i = 0; i < N_PARAMS; i++)
      if (found[i] != 1) $fatal(1, "%s: %0d %s lines, expected 1", path, found[i], param_names[i]);
    tau_ns = values[0] * 1.0e9;
    n_wake = values[1];
    pd_depth = values[2];
    recover_ns = values[3] * 1.0e9;
    if (!(tau_ns > 0.0 && tau_ns < 1.0e12)) $fatal(1, "%s: tau_wake out of range", path);
    if (!(n_wake >= 1.0 && n_wake < 1.0e4)) $fatal(1, "%s: n_wake out of range", path);
    if (!(pd_depth > -1.0 && pd_depth < 1.0e3)) $fatal(1, "%s: pd_depth out of range", path);
    if (!(recover_ns > 0.0 && recover_ns < 1.0e12)) $fatal(1, "%s: tau_recover out of range", path);
    $display("params %s: tau_wake %.4g us, n_wake %.4g, pd_depth %.4g, tau_recover %.4g us",
             path, tau_ns / 1000.0, n_wake, pd_depth, recover_ns / 1000.0);
  endtask

  task automatic start_case(input string name);
    case_name = name;
    case_failures = 0;
    ready_rises = 0;
    clock_stops = 0;
  endtask

  task automatic end_case;
    en = 1'b0;
    clk_run = 1'b1;
    #30000;
    $display("case %s: %0d READY rises, %0d failures", case_name, ready_rises, case_failures);
  endtask

  task automatic pulse(input real high_ns);
    en = 1'b1;
    #(high_ns);
    en = 1'b0;
  endtask

  // xorshift32 from a fixed seed; whole ns, so that every EN edge stays on a half ns
  bit [31:0] state = SEED;

  function automatic int draw(input int low, input int high);
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return low + int'(state % (high - low + 1));
  endfunction

  task automatic random_pulse;
    int high, stop_at, stop_len;
    case (draw(0, 2))
      0: high = draw(20, 4000);
      1: high = draw(4000, 16000);
      default: high = draw(16000, 40000);
    endcase
    en = 1'b1;
    if (draw(0, 3) == 0) begin
      stop_at = draw(10, high);
      stop_len = draw(200, 8000);
      clock_stops++;
      #(stop_at);
      clk_run = 1'b0;
      if (stop_at + stop_len < high) begin
        #(stop_len);
        clk_run = 1'b1;
        #(high - stop_at - stop_len);
        en = 1'b0;
      end else begin
        #(high - stop_at);
        en = 1'b0;
        #(stop_at + stop_len - high);
        clk_run = 1'b1;
      end
    end else begin
      #(high);
      en = 1'b0;
    end
    #(draw(20, 6000));
  endtask

  // TRIM in the random case: a new code or unknown at random half-ns times, away from every
  // clock edge. It is left unknown only while EN is low or after the latch, and EN's rise gives
  // it a code, since TRIM must hold a code from EN's rise until the latch
  bit trim_random;
  bit [31:0] trim_state = TRIM_SEED;
  int trim_moves;

  function automatic int draw_trim(input int low, input int high);
    trim_state ^= trim_state << 13;
    trim_state ^= trim_state >> 17;
    trim_state ^= trim_state << 5;
    return low + int'(trim_state % (high - low + 1));
  endfunction

  initial begin
    #0.5;
    forever begin
      #(draw_trim(100, 3000));
      if (trim_random) begin
        trim_moves++;
        if (draw_trim(0, 3) == 0 && (en !== 1'b1 || edges >= SYNC_EDGES)) trim = 6'bx;
        else trim = 6'(draw_trim(0, 63));
      end
    end
  end

  always @(posedge en)
    if (trim_random && $isunknown(trim)) trim = 6'(draw_trim(0, 63));

  initial begin
    read_params();

    // power-up: EN goes from unknown to low, the clock runs, TRIM stays unknown
    clk <= 1'b0;
    en <= 1'b0;
    clk_run <= 1'b1;
    #5000.5;
    trim = 6'd45;

    start_case("normal");
    pulse(40000);
    end_case();

    start_case("short");
    pulse(3000);
    #20000;
    pulse(300);
    #20000;
    pulse(60);
    end_case();

    start_case("refall");
    en = 1'b1;
    #2000 en = 1'b0;
    #1000 en = 1'b1;
    #9000 en = 1'b0;
    #500 en = 1'b1;
    #40000;
    end_case();

    start_case("clock_stop");
    en = 1'b1;
    #2600 clk_run = 1'b0;
    #10000 clk_run = 1'b1;
    #8000 clk_run = 1'b0;
    #5000 clk_run = 1'b1;
    #30000 clk_run = 1'b0;
    #1000 en = 1'b0;
    #2000 en = 1'b1;
    #3000 clk_run = 1'b1;
    #40000;
    end_case();

    // TRIM moved during a wake, then left unknown and open: the held code stays 5 until EN falls,
    // and the next enable takes 17
    start_case("trim_hold");
    trim = 6'd5;
    #1000 en = 1'b1;
    #1000 trim = 6'd58;
    #14000 trim = 6'bx;
    #5000 trim = 6'bz;
    #5000 trim = 6'd17;
    #5000 $display("case trim_hold: TQ %0d after TRIM moved to 58, x, z and 17 with EN high", tq);
    en = 1'b0;
    #2000 $display("case trim_hold: TQ %0d with EN low", tq);
    en = 1'b1;
    #16000 $display("case trim_hold: TQ %0d after the next enable", tq);
    end_case();

    start_case("trim_unknown");
    trim = 6'bx;
    #10000 trim = 6'bz;
    #10000 $display("case trim_unknown: TQ %0d after 20 us of TRIM unknown, then open, with EN low", tq);
    trim = 6'd40;
    pulse(20000);
    end_case();

    start_case("random");
    trim_random = 1;
    repeat (RANDOM_PULSES) random_pulse();
    trim_random = 0;
    $display("case random: %0d EN pulses, %0d of them with the clock stopped, %0d TRIM moves",
             RANDOM_PULSES, clock_stops, trim_moves);
    end_case();

    $display("SEQ_BENCH checks=%0d failures=%0d", checks, failures);
    $finish(0);
  end

endmodule
