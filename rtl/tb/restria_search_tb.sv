// Self-checking bench of restria_search against a behavioural divider
`timescale 1ns / 1fs

module restria_search_tb;

  // Product and bench constants
  localparam real REFCLK_MHZ = 16.368;
  localparam real FIN_GHZ = 4.725;
  localparam int WINDOW = 32;
  localparam int TARGET = 385;
  localparam int TOLERANCE = 2;
  localparam real SEARCH_LIMIT_US = 50.0;
  localparam real SPREAD = 0.0088;
  localparam real CODE_SETTLE_NS = 265.0;
  localparam real RING_START_NS = 400.0;
  localparam real JITTER_PS = 2.0;
  localparam int HOLD_CYCLES = WINDOW + 6;
  localparam int SEARCH_CYCLES = 1640;
  parameter int CYCLE_LIMIT = 150000;

  // Listed misses
  // A case named here fails for the reason given, and it is counted apart from the failures.
  function automatic string listed_reason(input string name);
    if (name == "ss_1v62_search_m40C_minus3sigma" || name == "ss_1v62_search_m40C_nominal"
        || name == "ss_1v62_search_m40C_plus3sigma")
      return {"at ss_1v62 the run of locking codes moves by two codes from -40 to 85 C (9 to 12 cold, ",
              "11 to 14 hot on transistors), so the middle of the cold run, rounded down, does not lock hot; ",
              "the temperature-hold record's one miss"};
    return "";
  endfunction

  // Points of the temperature-hold record
  // Each table holds one process and supply point at one temperature, from the record's run
  // ends on transistors, so a die searched at one end is checked on the table of the other.
  function automatic string corner_name(input int corner);
    case (corner)
      0:       return "tt_1v62";
      1:       return "tt_1v98";
      2:       return "ss_1v62";
      3:       return "ss_1v98";
      4:       return "ff_1v62";
      5:       return "ff_1v98";
      default: return "synthetic";
    endcase
  endfunction

  function automatic string temp_label(input int at);
    case (at)
      0:       return "m40C";
      1:       return "27C";
      default: return "85C";
    endcase
  endfunction

  // Table 18 is made up for the edge cases of the search
  localparam int CORNERS = 6;
  localparam int TABLES = CORNERS * 3;
  real three_f0 [0:(TABLES + 1) * 16 - 1];
  real below_pct [0:(TABLES + 1) * 16 - 1];
  real above_pct [0:(TABLES + 1) * 16 - 1];

  task automatic read_tables(output bit good);
    string folder, path, line;
    integer fd, fields, code_read, rows, status;
    real frequency, below_read, above_read;
    bit seen [0:15];
    int base;
    good = 1'b1;
    if (!$value$plusargs("cases=%s", folder)) folder = "tests/cases/search";
    for (int point = 0; point < TABLES; point++) begin
      path = {folder, "/", corner_name(point / 3), "_", temp_label(point % 3), ".csv"};
      base = point * 16;
      fd = $fopen(path, "r");
      if (fd == 0) begin
        $display("# cannot open %s", path);
        good = 1'b0;
        continue;
      end
      for (int k = 0; k < 16; k++) seen[k] = 1'b0;
      rows = 0;
      while (!$feof(fd)) begin
        status = $fgets(line, fd);
        if (status == 0) break;
        if (line.len() < 2 || line[0] == "#" || line.substr(0, 4) == "code,") continue;
        fields = $sscanf(line, "%d,%f,%f,%f", code_read, frequency, below_read, above_read);
        if (fields != 4 || code_read < 0 || code_read > 15 || seen[code_read] || frequency <= 0.0) begin
          $display("# %s: bad row %s", path, line);
          good = 1'b0;
        end else begin
          seen[code_read] = 1'b1;
          three_f0[base + code_read] = frequency;
          below_pct[base + code_read] = below_read;
          above_pct[base + code_read] = above_read;
          rows++;
        end
      end
      $fclose(fd);
      if (rows != 16) begin
        $display("# %s: %0d codes, not 16", path, rows);
        good = 1'b0;
      end
    end
  endtask

  // Die
  int die_corner;
  int die_at;
  real die_shift;

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic int entry(input int code_at, input int at);
    if (die_corner == CORNERS) return TABLES * 16 + code_at;
    return (die_corner * 3 + at) * 16 + code_at;
  endfunction

  function automatic real free_ghz(input int code_at, input int at);
    return three_f0[entry(code_at, at)] * (1.0 + die_shift * SPREAD);
  endfunction

  // The band is the record's, below and above 4.725 GHz as a share of it
  function automatic real edge_ghz(input int code_at, input int at, input bit upper);
    return (upper ? above_pct[entry(code_at, at)] : below_pct[entry(code_at, at)]) / 100.0 * FIN_GHZ;
  endfunction

  function automatic bit locks(input int code_at, input int at);
    real offset;
    offset = free_ghz(code_at, at) - FIN_GHZ;
    return offset <= edge_ghz(code_at, at, 1'b1) && -offset <= edge_ghz(code_at, at, 1'b0);
  endfunction

  // Adler's mean beat outside the band, from the nearer edge
  function automatic real output_ghz(input int code_at, input int at);
    real offset, nearer;
    if (locks(code_at, at)) return FIN_GHZ / 3.0;
    offset = (free_ghz(code_at, at) - FIN_GHZ) / 3.0;
    nearer = edge_ghz(code_at, at, offset > 0.0) / 3.0;
    return FIN_GHZ / 3.0 + ((offset > 0.0) ? 1.0 : -1.0) * $sqrt(offset * offset - nearer * nearer);
  endfunction

  // Whether a code counts as locking, by its band or, with by_count, by whether its mean
  // output reads within the count's tolerance, which takes in a code just outside its band
  function automatic bit reads_within(input int code_at, input int at);
    real count;
    count = output_ghz(code_at, at) * 1000.0 / 8.0 * WINDOW / REFCLK_MHZ;
    return magnitude(count - TARGET) <= TOLERANCE;
  endfunction

  function automatic bit counts(input int code_at, input int at, input bit by_count);
    return by_count ? reads_within(code_at, at) : locks(code_at, at);
  endfunction

  // The rule: the middle of the locking run that holds the fast end, rounded towards the slow end
  function automatic int rule_code(input int at, input bit by_count = 1'b0);
    int fast, slow;
    fast = -1;
    for (int k = 15; k >= 0; k--)
      if (fast < 0 && counts(k, at, by_count)) fast = k;
    if (fast < 0) return -1;
    slow = fast;
    while (slow > 0 && counts(slow - 1, at, by_count)) slow--;
    return (slow + fast) / 2;
  endfunction

  // Device
  logic refclk = 1'b0;
  logic en;
  logic auto = 1'b1;
  logic [3:0] code_pins = 4'd0;
  logic pclk = 1'b0;
  wire [3:0] code;
  wire locked;

  restria_search dut (
    .refclk(refclk), .en(en), .auto(auto), .code_pins(code_pins), .pclk(pclk),
    .code(code), .locked(locked)
  );

  always #(500.0 / REFCLK_MHZ) refclk = ~refclk;

  // Behavioural divider
  // The ring follows a new code after pgate and the lock have settled, starts once en has
  // stayed high for the start-up window, and stops at once when en falls.
  logic [3:0] applied_code = 4'd0;
  logic ring_on = 1'b0;
  realtime en_rise = 0;
  integer seed = 20261223;

  always @(code) applied_code <= #(CODE_SETTLE_NS) code;

  always @(posedge en) en_rise = $realtime;
  always @(negedge en) ring_on = 1'b0;
  always @(posedge en) begin
    #(RING_START_NS);
    if (en === 1'b1 && $realtime - en_rise >= RING_START_NS - 0.001) ring_on = 1'b1;
  end

  always begin
    pclk = 1'b0;
    wait (ring_on === 1'b1);
    #($dist_uniform(seed, 0, 5000) / 1000.0);
    while (ring_on === 1'b1)
      #(4.0 / output_ghz(applied_code, die_at) + $dist_uniform(seed, -1000, 1000) * JITTER_PS / 1.0e6)
        pclk = ~pclk;
  end

  // Watchdog
  int cycles = 0;
  always @(posedge refclk) begin
    cycles++;
    if (cycles > CYCLE_LIMIT) begin
      $display("# cycle limit of %0d refclk cycles reached", CYCLE_LIMIT);
      $display("timeout = 1");
      $finish(0);
    end
  end

  // Results
  int cases = 0;
  int failures = 0;
  int listed_misses = 0;
  int listed_passes = 0;
  real search_worst = 0.0;
  real drop_worst = 0.0;
  real recovery_worst = 0.0;

  task automatic close_case(input string name, input bit good, input string detail);
    string reason;
    reason = listed_reason(name);
    cases++;
    if (reason != "") begin
      if (good) begin
        listed_passes++;
        $display("# listed miss now passes: %s: %s", name, detail);
      end else begin
        listed_misses++;
        $display("# listed miss: %s: %s (%s)", name, detail, reason);
      end
    end else if (!good) begin
      failures++;
      $display("# FAIL %s: %s", name, detail);
    end else begin
      $display("# pass %s: %s", name, detail);
    end
  endtask

  // Steps
  task automatic power_up(input int corner, input int at, input real shift);
    en = 1'b0;
    die_corner = corner;
    die_at = at;
    die_shift = shift;
    repeat (16) @(posedge refclk);
    en = 1'b1;
    #0.001;
  endtask

  task automatic wait_for_locked(input logic level, input int limit, input realtime from,
                                 output bit reached, output real waited_us);
    reached = 1'b0;
    for (int i = 0; i < limit && !reached; i++) begin
      @(posedge refclk);
      if (locked === level) reached = 1'b1;
    end
    waited_us = ($realtime - from) / 1000.0;
  endtask

  task automatic watch_hold(input int limit, output bit steady);
    logic [3:0] held;
    held = code;
    steady = 1'b1;
    repeat (limit) begin
      @(posedge refclk);
      if (locked !== 1'b1 || code !== held) steady = 1'b0;
    end
  endtask

  function automatic string choose(input bit which, input string yes, input string no);
    if (which) return yes;
    return no;
  endfunction

  // Cases
  // A die is searched on one point's table and then moved to the other temperature ends.
  task automatic search_case(input int corner, input int at, input real shift);
    string name, detail;
    bit reached, steady, holds, good;
    real waited;
    int expected;
    int ends [0:1];
    int end_count;

    name = $sformatf("%s_search_%s_%s", corner_name(corner), temp_label(at),
                     choose(shift < 0.0, "minus3sigma", choose(shift > 0.0, "plus3sigma", "nominal")));
    power_up(corner, at, shift);
    expected = rule_code(at);
    wait_for_locked(1'b1, SEARCH_CYCLES, en_rise, reached, waited);
    if (waited > search_worst) search_worst = waited;
    good = reached && waited <= SEARCH_LIMIT_US && expected >= 0 && code == expected;
    if (reached) detail = $sformatf("code %0d locked in %.2f us, the rule's code %0d (%0d by the count)",
                                    code, waited, expected, rule_code(at, 1'b1));
    else detail = $sformatf("no lock in %.2f us, the rule's code %0d", waited, expected);

    if (at == 0) begin ends[0] = 2; end_count = 1; end
    else if (at == 2) begin ends[0] = 0; end_count = 1; end
    else begin ends[0] = 0; ends[1] = 2; end_count = 2; end
    for (int i = 0; i < end_count && reached; i++) begin
      holds = locks(code, ends[i]);
      die_at = ends[i];
      watch_hold(3 * HOLD_CYCLES, steady);
      good = good && holds && steady;
      detail = {detail, $sformatf(", at %s %s", temp_label(ends[i]),
                                  choose(!holds, "out of its band", choose(steady, "holds", "in its band but lost")))};
    end
    close_case(name, good, detail);
  endtask

  // Codes low to high lock with 0.1% steps and a 5% half-band, and the others sit 4% a code
  // outside with no band. A run that is empty must leave locked low and hold the nearest code.
  task automatic synthetic_table(input int low, input int high);
    int base;
    base = TABLES * 16;
    for (int k = 0; k < 16; k++) begin
      if (k < low) three_f0[base + k] = FIN_GHZ * (1.0 + 0.04 * (k - low));
      else if (k > high) three_f0[base + k] = FIN_GHZ * (1.0 + 0.04 * (k - high));
      else three_f0[base + k] = FIN_GHZ * (1.0 + 0.001 * (k - (low + high) / 2.0));
      below_pct[base + k] = (k >= low && k <= high) ? 5.0 : 0.0;
      above_pct[base + k] = below_pct[base + k];
    end
  endtask

  // A die that drifts out of lock after the search: the synthetic run of codes 5 to 8 is
  // locked, and then the run moves to codes 9 to 12, which takes the held code out of its band.
  task automatic drift_case();
    string detail;
    bit reached, dropped, good;
    real waited, drop_us, recovery_us;
    int held;
    realtime stamp;

    synthetic_table(5, 8);
    power_up(CORNERS, 1, 0.0);
    wait_for_locked(1'b1, SEARCH_CYCLES, en_rise, reached, waited);
    held = code;
    synthetic_table(9, 12);
    if (!reached || locks(held, 1)) begin
      detail = choose(reached, $sformatf("code %0d still locks after the shift", held), "no first lock");
      close_case("synthetic_drift_out_of_lock", 1'b0, detail);
    end else begin
      stamp = $realtime;
      wait_for_locked(1'b0, 3 * HOLD_CYCLES, stamp, dropped, drop_us);
      wait_for_locked(1'b1, SEARCH_CYCLES, stamp, reached, recovery_us);
      if (drop_us > drop_worst) drop_worst = drop_us;
      if (recovery_us > recovery_worst) recovery_worst = recovery_us;
      good = dropped && drop_us <= 2 * HOLD_CYCLES / REFCLK_MHZ && reached
             && recovery_us <= SEARCH_LIMIT_US && locks(code, 1) && code == rule_code(1);
      detail = $sformatf("code %0d out of its band: locked fell after %.2f us, code %0d locked after %.2f us (%s, the rule's code %0d)",
                         held, drop_us, code, recovery_us,
                         choose(locks(code, 1), "in its band", "out of its band"), rule_code(1));
      close_case("synthetic_drift_out_of_lock", good, detail);
    end
  endtask

  task automatic synthetic_case(input int low, input int high);
    string name, detail;
    bit reached, good;
    real waited;
    int expected, nearest;

    synthetic_table(low, high);
    if (low > 15) name = "synthetic_all_slow";
    else if (high < 0) name = "synthetic_all_fast";
    else name = $sformatf("synthetic_run_%0d_to_%0d", low, high);
    power_up(CORNERS, 1, 0.0);
    expected = rule_code(1);
    wait_for_locked(1'b1, SEARCH_CYCLES, en_rise, reached, waited);
    if (expected >= 0) begin
      if (waited > search_worst) search_worst = waited;
      good = reached && code == expected && waited <= SEARCH_LIMIT_US;
      if (reached) detail = $sformatf("code %0d locked in %.2f us, the rule's code %0d", code, waited, expected);
      else detail = $sformatf("no lock in %.2f us on code %0d, the rule's code %0d", waited, code, expected);
    end else begin
      nearest = (low > 15) ? 15 : 0;
      good = !reached && code == nearest;
      detail = $sformatf("locked %s, code %0d held (nearest %0d)", choose(reached, "rose", "stayed low"),
                         code, nearest);
    end
    close_case(name, good, detail);
  endtask

  task automatic manual_case();
    string detail;
    bit reached, good, pins_good, followed, dropped, stayed;
    real waited;
    int expected;
    realtime stamp;

    auto = 1'b0;
    code_pins = 4'd0;
    power_up(0, 1, 0.0);
    repeat (4) @(posedge refclk);
    pins_good = 1'b1;
    for (int k = 0; k < 16; k++) begin
      code_pins = k;
      #1;
      if (code !== k) pins_good = 1'b0;
    end

    // locked follows the count on the pins' code
    expected = rule_code(1);
    code_pins = expected;
    wait_for_locked(1'b1, 4 * HOLD_CYCLES, $realtime, followed, waited);
    code_pins = 4'd0;
    wait_for_locked(1'b0, 3 * HOLD_CYCLES, $realtime, dropped, waited);
    stayed = 1'b1;
    repeat (3 * HOLD_CYCLES) begin
      @(posedge refclk);
      if (code !== 4'd0 || locked !== 1'b0) stayed = 1'b0;
    end

    // then auto takes over
    stamp = $realtime;
    auto = 1'b1;
    wait_for_locked(1'b1, SEARCH_CYCLES, stamp, reached, waited);
    good = pins_good && followed && dropped && stayed && reached && code == expected
           && waited <= SEARCH_LIMIT_US;
    close_case("manual", good,
               $sformatf("pins %s, locked %s on code %0d, %s on code 0, auto found code %0d in %.2f us",
                         choose(pins_good, "pass through", "do not pass"), choose(followed, "rose", "stayed low"),
                         expected, choose(dropped && stayed, "fell and stayed low", "did not stay low"),
                         code, waited));
  endtask

  task automatic enable_case();
    bit reached, quiet, good;
    real waited;
    int expected;

    power_up(0, 1, 0.0);
    expected = rule_code(1);
    repeat (100) @(posedge refclk);
    quiet = (locked === 1'b0);
    en = 1'b0;
    code_pins = 4'd15;
    #1;
    quiet = quiet && code === 4'd0 && locked === 1'b0;
    auto = 1'b0;
    repeat (8) @(posedge refclk);
    quiet = quiet && code === 4'd0 && locked === 1'b0;
    auto = 1'b1;
    repeat (8) @(posedge refclk);
    quiet = quiet && code === 4'd0 && locked === 1'b0;
    code_pins = 4'd0;
    en = 1'b1;
    #0.001;
    wait_for_locked(1'b1, SEARCH_CYCLES, en_rise, reached, waited);
    if (waited > search_worst) search_worst = waited;
    good = quiet && reached && code == expected && waited <= SEARCH_LIMIT_US;
    close_case("enable_mid_search", good,
               $sformatf("outputs %s while en was low, code %0d locked %.2f us after en rose again",
                         choose(quiet, "0", "not 0"), code, waited));
  endtask

  // Run
  initial begin
    bit good;
    #1 en = 1'b0;
    read_tables(good);
    if (!good) begin
      $display("# the case tables cannot be read");
      $finish(0);
    end

    for (int corner = 0; corner < CORNERS; corner++)
      for (int at = 0; at < 3; at++)
        for (int shift = -1; shift <= 1; shift++)
          search_case(corner, at, 3.0 * shift);
    drift_case();
    synthetic_case(0, 15);
    synthetic_case(0, 0);
    synthetic_case(0, 1);
    synthetic_case(0, 2);
    synthetic_case(15, 15);
    synthetic_case(14, 15);
    synthetic_case(13, 15);
    synthetic_case(7, 7);
    synthetic_case(8, 8);
    synthetic_case(1, 9);
    synthetic_case(9, 12);
    synthetic_case(16, 16);
    synthetic_case(-1, -1);
    manual_case();
    enable_case();

    $display("failures = %0d", failures);
    $display("listed_misses = %0d", listed_misses);
    $display("listed_passes = %0d", listed_passes);
    $display("cases = %0d", cases);
    $display("search_time_us = %.3f", search_worst);
    $display("drop_time_us = %.3f", drop_worst);
    $display("recovery_time_us = %.3f", recovery_worst);
    $display("timeout = 0");
    $finish(0);
  end

endmodule
