module logic_tb;

  localparam real Period = 62.5;
  localparam int Plates = 12;
  localparam int SlotClocks = 6;
  // release and wait, five slots, and the last weighing's return
  localparam int CalibrationClocks = 25 + 5 * SlotClocks + 1;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b1, test_dac = 1'b0;
  logic [9:0] test_code = '0;
  logic [9:0] dout;
  logic eoc, ready;
  logic [4:0] trim;
  real vin = 0.0, vin_slope = 0.0;

  albedo_adc_model dut (.*);

  int failures = 0;
  int conversions_checked = 0;
  int intervals_checked = 0;

  task automatic fail(input string what);
    failures += 1;
    $display("FAIL at %0.2f ns: %s", $realtime, what);
  endtask

  // model parameters, read from the same file as the model
  real param[string];
  string plate_names[Plates] = '{"b9", "b8", "b7", "b6", "b5", "bd", "l4", "l3", "l2", "l1", "l0", "lt"};
  string trim_names[6] = '{"t4", "t3", "t2", "t1", "t0", "th"};
  real vref, lsb;

  task automatic load(input string path);
    int fd;
    string line, name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "logic_tb: cannot open %s", path);
    while ($fgets(line, fd) > 0) begin
      if ($sscanf(line, "%s %f", name, value) != 2) continue;
      if (name.substr(0, 0) == "#") continue;
      param[name] = value;
    end
    $fclose(fd);
  endtask

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real get(input string name);
    if (!param.exists(name)) $fatal(1, "logic_tb: parameter %s missing", name);
    return param[name];
  endfunction

  // two-node charge model of top and lsbtop, as in the model's own settle step
  function automatic real lsbtop_capacitance(input int code, input bit half_grounded);
    real c;
    c = get("c_lsbtop_total");
    for (int i = 0; i < 5; i++) if (code[4-i]) c += get({"c_trim_", trim_names[i]});
    if (half_grounded) c += get("c_trim_th");
    return c;
  endfunction

  // top's move for the given plate voltages, from all plates at ground, with both nodes floating
  function automatic real top_response(input real plate[Plates], input int code, input bit half_grounded);
    real c_ll, c_tt, c_b, a_top, a_lsbtop;
    c_ll = lsbtop_capacitance(code, half_grounded);
    c_tt = get("c_top_total");
    c_b = get("c_bridge");
    a_top = 0.0;
    a_lsbtop = 0.0;
    for (int k = 0; k < Plates; k++) begin
      a_top += get({"c_top_", plate_names[k]}) * plate[k];
      a_lsbtop += get({"c_lsbtop_", plate_names[k]}) * plate[k];
    end
    return (c_ll * a_top + c_b * a_lsbtop) / (c_tt * c_ll - c_b * c_b);
  endfunction

  function automatic void code_plates(input int code, output real plate[Plates]);
    foreach (plate[k]) plate[k] = 0.0;
    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      if (code[9-bit_index]) plate[bit_index] = vref;
      if (code[4-bit_index]) plate[6+bit_index] = vref;
    end
  endfunction

  // gain from the input on the sampled plates to top
  function automatic real input_gain(input int trim_code);
    real plate[Plates];
    foreach (plate[k]) plate[k] = k < 6 ? 1.0 : 0.0;
    return top_response(plate, trim_code, 1'b1);
  endfunction

  // transition level of a code in LSB, in conversion
  function automatic real dac_level(input int code, input int trim_code);
    real plate[Plates];
    code_plates(code, plate);
    return top_response(plate, trim_code, 1'b1) / input_gain(trim_code) / lsb;
  endfunction

  function automatic real worst_carry_error(input int trim_code);
    real worst, error;
    worst = 0.0;
    for (int m = 1; m < 32; m++) begin
      error = dac_level(32 * m, trim_code) - dac_level(32 * m - 1, trim_code) - 1.0;
      if (magnitude(error) > magnitude(worst)) worst = error;
    end
    return worst;
  endfunction

  // trim code that the capacitances make ideal in conversion
  function automatic int ideal_trim();
    int best;
    best = 0;
    for (int code = 1; code < 32; code++)
      if (magnitude(worst_carry_error(code)) < magnitude(worst_carry_error(best))) best = code;
    return best;
  endfunction

  // the search as the model should decide it, offset included and noise left out
  function automatic int searched_trim();
    real tracking[Plates], weighing[Plates];
    int code, trial;
    foreach (tracking[k]) begin
      tracking[k] = k == 4 ? vref : 0.0;
      weighing[k] = k >= 6 ? vref : 0.0;
    end
    code = 0;
    for (int slot = 4; slot >= 0; slot--) begin
      trial = code | (1 << slot);
      if (top_response(weighing, trial, 1'b0) - top_response(tracking, trial, 1'b0) - get("offset_v") > 0.0)
        code = trial;
    end
    return code;
  endfunction

  // Conversion error budget. A transition may move from its ideal level by the
  // offset, by the noise of its deciding comparison (4.5 sigma) and by the rounding
  // of the trim search, which leaves at most half a trim step at the carry and a
  // fraction of it below. With the nominal parameters (unit 210 fF, step 0.3
  // units, bridge 1.2104 units, input gain 0.958):
  //   offset 0.05 + noise 4.5 x 0.02 + half step 0.119 = 0.259 LSB
  // Reset charge is zero in that set, and storage ends after the resets, so their
  // kT/C is stored and left out. A code must lie between floor(x - budget) and
  // floor(x + budget), x = vin/LSB, clipped to 0 and 1023. The bench derives the
  // same sum from the file that it reads.
  real budget_lsb, offset_lsb, noise_lsb, half_step_lsb;
  int expected_trim;

  function automatic int clip(input real x);
    if (x < 0.0) return 0;
    if (x > 1023.0) return 1023;
    return int'($floor(x));
  endfunction

  // controls at the controller's outputs
  localparam logic [29:0] ResetControls = {
      1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 6'b111101, 6'b111101, 6'b111111, 6'b100000
  };

  function automatic logic [29:0] control_bits();
    return {dut.trk, dut.bst, dut.rtop, dut.rlsb, dut.oos, dut.clk_cmp, dut.pg, dut.ng, dut.lb, dut.tg};
  endfunction

  // code on the plates, or -1 if a plate is undriven, fought, or the dummy or termination is high
  function automatic int plate_code();
    int code;
    logic p_on, n_on;
    code = 0;
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      p_on = !dut.pg[5-bit_index];
      n_on = dut.ng[5-bit_index];
      if (p_on == n_on) return -1;
      if (p_on && bit_index == 5) return -1;
      if (p_on) code |= 1 << (9 - bit_index);
    end
    if (!dut.lb[0]) return -1;
    for (int bit_index = 0; bit_index < 5; bit_index++) if (!dut.lb[5-bit_index]) code |= 1 << (4 - bit_index);
    return code;
  endfunction

  // clock and reset edges at the midpoints of the transistor frame's 1 ns edges
  initial begin
    #0.5;
    forever begin
      clk = 1'b1;
      #(Period / 2.0);
      clk = 1'b0;
      #(Period / 2.0);
    end
  end

  // eoc and dout timing
  realtime dout_changed = 0.0, eoc_rose = -1.0, last_eoc = -1.0, disrupted_at = 0.0;
  int eoc_count = 0;

  // dout moves only on clock edges and at reset, so it is compared 1 ns after each
  // edge, and eoc is checked 2 ns after it rises to see a move on the same edge
  logic [9:0] dout_seen = '0;

  always @(posedge clk or negedge clk) begin
    realtime edge_time;
    edge_time = $realtime;
    #1;
    if (dout != dout_seen) dout_changed = edge_time;
    dout_seen = dout;
  end

  always @(posedge eoc) begin
    eoc_count += 1;
    eoc_rose = $realtime;
    if (!ready) fail("eoc before ready");
    if (!start) fail("eoc while start is low");
    if (test_dac) fail("eoc in test mode");
    if (last_eoc > disrupted_at) begin
      intervals_checked += 1;
      if (magnitude(eoc_rose - last_eoc - 16.0 * Period) > 0.01)
        fail($sformatf("eoc %0.2f ns after the previous one while start is high, not 16 clocks",
                       eoc_rose - last_eoc));
    end
    last_eoc = eoc_rose;
    #2;
    if (eoc_rose - dout_changed < Period / 2.0 - 0.01)
      fail($sformatf("dout moved %0.2f ns before eoc rose, less than half a clock", eoc_rose - dout_changed));
  end

  logic resetting = 1'b0;

  always @(negedge eoc)
    if (!resetting) begin
      if (magnitude($realtime - eoc_rose - Period) > 0.01)
        fail($sformatf("eoc high for %0.2f ns, not one clock", $realtime - eoc_rose));
      if (dout_changed > eoc_rose) fail("dout moved while eoc was high");
    end

  // comparator clock pulses, for the calibration slots
  realtime latch_fired[$];
  always @(posedge dut.clk_cmp) latch_fired.push_back($realtime);

  // Nothing but the latch clock moves while the latch clock is high or as it
  // rises. Its fall may share an edge with the DAC update, which is when the
  // latch resets.
  realtime control_moved = -1.0, latch_rose = -1.0;
  always @(dut.clk_cmp)
    if (!resetting && dut.clk_cmp) begin
      latch_rose = $realtime;
      if (control_moved == $realtime) fail("a control moved as the latch clock rose");
    end
  always @(dut.trk, dut.rtop, dut.rlsb, dut.oos, dut.pg, dut.ng, dut.lb, dut.tg)
    if (!resetting) begin
      control_moved = $realtime;
      if (dut.clk_cmp || latch_rose == $realtime)
        fail("a reset, driver or trim control moved while the latch clock was high");
    end

  // In calibration the LSB array returns from a weighing in steps of at most
  // half its weight while lsbtop floats, and lsbtop is reset only with the
  // array at ground, so that the grounded trim plates dip least.
  localparam int LsbWeight[6] = '{1, 1, 2, 4, 8, 16};
  logic [5:0] lb_seen = 6'b111111;
  always @(dut.lb, dut.rlsb) begin
    if (rst_n && !resetting && ready === 1'b0) begin
      int returned;
      returned = 0;
      for (int i = 0; i < 6; i++) if (dut.lb[i] && !lb_seen[i]) returned += LsbWeight[i];
      if (returned > 16) fail($sformatf("calibration: %0d lsb units returned to ground on one edge", returned));
      if (returned > 0 && dut.rlsb) fail("calibration: lsb array returned to ground with lsbtop reset");
      if (dut.rlsb && dut.lb != 6'b111111) fail($sformatf("calibration: lsbtop reset with lb %b", dut.lb));
    end
    lb_seen = dut.lb;
  end

  // The sampling instant: while the gates track the input, storage ends on
  // the top switch's edge, the gates open at least 10 ns later and the drivers
  // engage at least 10 ns after that.
  realtime top_opened = -1.0, gates_opened = -1.0;
  always @(negedge dut.rtop)
    if (dut.trk && !resetting) begin
      top_opened = $realtime;
      #1ps;
      if (dut.oos) fail("offset storage outlasted the top switch while tracking");
    end
  always @(negedge dut.trk)
    if (!resetting) begin
      gates_opened = $realtime;
      if (top_opened >= 0.0 && $realtime - top_opened < 10.0)
        fail($sformatf("gates opened %0.2f ns after the sampling instant", $realtime - top_opened));
      top_opened = -1.0;
    end
  always @(dut.pg, dut.ng)
    if (!resetting && gates_opened >= 0.0 && (dut.pg != 6'b111111 || dut.ng != 6'b000000)) begin
      if ($realtime - gates_opened < 10.0)
        fail($sformatf("drivers engaged %0.2f ns after the gates opened", $realtime - gates_opened));
      gates_opened = -1.0;
    end

  realtime ready_rose = -1.0;
  always @(posedge ready) ready_rose = $realtime;

  task automatic wait_eoc(input int clocks, input string label);
    logic timed_out;
    timed_out = 1'b0;
    fork
      @(posedge eoc);
      begin
        #(clocks * Period);
        timed_out = 1'b1;
      end
    join_any
    disable fork;
    if (timed_out) fail($sformatf("%s: no eoc within %0d clocks", label, clocks));
  endtask

  task automatic check_code(input real level, input string label);
    int low, high;
    low = clip(level / lsb - budget_lsb);
    high = clip(level / lsb + budget_lsb);
    conversions_checked += 1;
    if (int'(dout) < low || int'(dout) > high)
      fail($sformatf("%s: %0.6f V converts to %0d, expected %0d to %0d", label, level, dout, low, high));
  endtask

  // One conversion of a DC input. The input moves only between an eoc and the
  // next tracking phase, because the model takes the sampled charge from the
  // plate voltages of its last control change (bst rising, 2.5 clocks before the
  // sampling edge). A later move is seen only where storage ends after the reset.
  task automatic measure(input real level, input string label);
    vin = level;
    wait_eoc(20, label);
    #1;
    check_code(level, label);
  endtask

  task automatic check_reset_values(input string label);
    if (dout != 0 || eoc || ready || trim != 0)
      fail($sformatf("%s: ports dout %0d eoc %b ready %b trim %0d, not their reset values", label, dout, eoc,
                     ready, trim));
    if (control_bits() != ResetControls)
      fail($sformatf("%s: controls %b, not the reset controls %b", label, control_bits(), ResetControls));
  endtask

  // rst_n falls between edges and rises 0.3 clock after a rising edge, with the
  // reset values checked at once and in every half clock between
  task automatic reset_pulse(input int clocks, input string label, output realtime released);
    resetting = 1'b1;
    rst_n = 1'b0;
    disrupted_at = $realtime;
    #1;
    check_reset_values(label);
    for (int i = 0; i < 2 * clocks; i++) begin
      @(posedge clk or negedge clk);
      #10;
      check_reset_values(label);
    end
    @(posedge clk);
    #(0.3 * Period);
    rst_n = 1'b1;
    resetting = 1'b0;
    released = $realtime;
  endtask

  // Calibration after a release: tg in the low half of every clock (after a
  // rejected trial bit is let go), one latch firing at the end of each slot,
  // ready on the 56th rising edge and within 3.5 us, and the trim code found.
  task automatic check_calibration(input realtime released, input string label);
    logic [5:0] tg_low[CalibrationClocks+1];
    realtime edge_at[CalibrationClocks+1];
    logic [5:0] expected;
    int found, slot, clocks, fired;

    latch_fired.delete();
    clocks = 0;
    while (!ready && clocks < CalibrationClocks + 8) begin
      @(posedge clk);
      clocks += 1;
      if (clocks <= CalibrationClocks) edge_at[clocks] = $realtime;
      #(Period / 2.0 + 15.0);
      if (clocks <= CalibrationClocks) tg_low[clocks] = dut.tg;
      if (!ready && trim != 0) fail($sformatf("%s: trim %0d before ready", label, trim));
      if (!ready && eoc) fail($sformatf("%s: eoc during calibration", label));
    end
    if (!ready) begin
      fail($sformatf("%s: no ready within %0d clocks of the release", label, clocks));
      return;
    end

    if (ready_rose - released > 3500.0)
      fail($sformatf("%s: ready %0.2f ns after rst_n rose, more than 3.5 us", label, ready_rose - released));
    if (clocks != CalibrationClocks)
      fail($sformatf("%s: ready on rising edge %0d after the release, not %0d", label, clocks,
                     CalibrationClocks));
    found = int'(trim);
    $display("%s: ready %0.2f ns after rst_n rose, trim %0d", label, ready_rose - released, found);
    if (found != expected_trim) fail($sformatf("%s: trim %0d found, %0d expected", label, found, expected_trim));
    if (clocks != CalibrationClocks) return;

    // order of the trial bits: each set for its 6-clock slot, MSB first, the decided bits above it,
    // and held into the first clock after its decision while the lsb array comes back
    for (int n = 1; n <= CalibrationClocks; n++) begin
      if (n <= 25) expected = 6'b100000;
      else if (n < CalibrationClocks) begin
        slot = 4 - (n - 26) / SlotClocks;
        expected = {5'((found >> (slot + 1)) << (slot + 1)) | 5'(1 << slot), 1'b0};
      end else expected = {5'(found), 1'b1};
      if (tg_low[n] !== expected)
        fail($sformatf("%s: tg %b in clock %0d after the release, expected %b", label, tg_low[n], n, expected));
    end

    fired = 0;
    foreach (latch_fired[i])
      if (latch_fired[i] > released && latch_fired[i] < ready_rose) begin
        if (fired < 5 && magnitude(latch_fired[i] - edge_at[24+SlotClocks*(fired+1)] - Period / 2.0) > 0.01)
          fail($sformatf("%s: latch fired at %0.2f ns, not at the end of trim slot %0d", label, latch_fired[i],
                         4 - fired));
        fired += 1;
      end
    if (fired != 5) fail($sformatf("%s: %0d latch firings in calibration, not 5", label, fired));
  endtask

  // seeded codes for test mode
  int unsigned pattern = 32'h2545f491;
  function automatic logic [9:0] next_code();
    pattern ^= pattern << 13;
    pattern ^= pattern >> 17;
    pattern ^= pattern << 5;
    return pattern[9:0];
  endfunction

  task automatic check_test_mode(input real level);
    logic [9:0] codes[$] = '{10'd0, 10'd1023, 10'd511, 10'd512, 10'd31, 10'd32, 10'd1, 10'd1022};
    logic [9:0] held;
    real plate[Plates];
    real top_reference, top_expected, reference_response;
    int clocks, code;

    test_dac = 1'b1;
    disrupted_at = $realtime;
    test_code = 10'd700;
    clocks = 0;
    while (dut.rtop && clocks < 12) begin
      @(posedge clk);
      clocks += 1;
      #15;
    end
    if (dut.rtop) begin
      fail("test mode: top still reset 12 clocks after test_dac rose");
      return;
    end
    if (clocks != 9) fail($sformatf("test mode: top let go on rising edge %0d after test_dac rose, not 9", clocks));
    code = plate_code();
    if (code != 512) fail($sformatf("test mode: plates at %0d when top was let go, not 512", code));
    top_reference = dut.afe.v_top;
    code_plates(512, plate);
    reference_response = top_response(plate, int'(trim), 1'b1);

    // one code a clock, taken at each rising edge
    for (int i = 0; i < 48; i++) begin
      @(negedge clk);
      #10;
      held = i < codes.size() ? codes[i] : next_code();
      test_code = held;
      @(posedge clk);
      #15;
      code = plate_code();
      if (code != int'(held)) fail($sformatf("test mode: plates at %0d, test_code %0d", code, held));
      if (dut.rtop || dut.rlsb || dut.trk || dut.oos || dut.clk_cmp || dut.afe.top_held)
        fail($sformatf("test mode: rtop %b rlsb %b trk %b oos %b clk_cmp %b while following test_code", dut.rtop,
                       dut.rlsb, dut.trk, dut.oos, dut.clk_cmp));
      code_plates(int'(held), plate);
      top_expected = top_reference + top_response(plate, int'(trim), 1'b1) - reference_response;
      if (magnitude(dut.afe.v_top - top_expected) > 1e-6)
        fail($sformatf("test mode: top at %0.6f V for code %0d, expected %0.6f V", dut.afe.v_top, held,
                       top_expected));
      @(negedge clk);
      #5;
      if (plate_code() != int'(held)) fail($sformatf("test mode: plates moved on the falling edge after code %0d", held));
    end

    // back to conversions
    #5;
    vin = level;
    test_dac = 1'b0;
    disrupted_at = $realtime;
  endtask

  realtime released, raised;
  real levels[$];

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "logic_tb: no +params=FILE");
    load(path);
    vref = get("vref");
    lsb = vref / 1024.0;
    expected_trim = ideal_trim();
    if (searched_trim() != expected_trim)
      fail($sformatf("parameters: the search should find %0d, but %0d is ideal", searched_trim(), expected_trim));
    offset_lsb = get("offset_v") / input_gain(expected_trim) / lsb;
    noise_lsb = get("noise_v") / input_gain(expected_trim) / lsb;
    half_step_lsb = 0.5 * magnitude(worst_carry_error(expected_trim < 31 ? expected_trim + 1 : expected_trim - 1)
                               - worst_carry_error(expected_trim));
    budget_lsb = magnitude(offset_lsb) + 4.5 * noise_lsb + half_step_lsb;
    $display("ideal trim %0d, carry error there %0.3f LSB, half step %0.3f LSB", expected_trim,
             worst_carry_error(expected_trim), half_step_lsb);
    $display("budget %0.3f LSB: offset %0.3f, noise %0.3f rms", budget_lsb, offset_lsb, noise_lsb);

    // power-up reset, released 0.3 clock after the rising edge at 1000.5 ns
    #500;
    check_reset_values("power-up reset");
    #(1000.5 + 0.3 * Period - $realtime);
    rst_n = 1'b1;
    released = $realtime;
    vin = 0.3;
    check_calibration(released, "power-up calibration");

    // dc inputs: both ends, overrange, each side of every carry, and seeded levels
    levels = '{-0.05, 0.0, 0.3 * lsb, 0.7 * lsb, 1.5 * lsb};
    for (int m = 1; m < 32; m++) begin
      levels.push_back((32 * m - 0.5) * lsb);
      levels.push_back((32 * m + 0.5) * lsb);
    end
    for (int i = 0; i < 16; i++) levels.push_back(vref * real'(next_code()) / 1024.0 + 0.37 * lsb);
    levels.push_back(1022.5 * lsb);
    levels.push_back(1023.5 * lsb);
    levels.push_back(vref);
    levels.push_back(vref + 0.05);
    foreach (levels[i]) measure(levels[i], "dc");

    // rst_n dropped in the bit cycles of a conversion
    measure(0.9, "before the reset in conversion");
    vin = 1.1;
    repeat (9) @(posedge clk);
    #20;
    if (!dut.rtop && dut.pg != 6'b111111) reset_pulse(5, "reset in conversion", released);
    else begin
      fail("reset in conversion: not in the bit cycles when rst_n fell");
      reset_pulse(5, "reset in conversion", released);
    end
    vin = 0.45;
    check_calibration(released, "calibration after the reset in conversion");
    measure(0.45, "after the reset in conversion");
    measure(1.2, "after the reset in conversion");

    // start held low for 40 clocks after an eoc, then raised between edges
    vin = 0.8;
    start = 1'b0;
    disrupted_at = $realtime;
    repeat (40) @(posedge clk);
    #15;
    if (!dut.trk || !dut.rtop) fail("start low: not tracking while held");
    @(negedge clk);
    #10;
    start = 1'b1;
    raised = $realtime;
    wait_eoc(13, "start raised");
    if ($realtime - raised > 12.5 * Period)
      fail($sformatf("start raised: first eoc after %0.2f ns, more than 12.5 clocks", $realtime - raised));
    #1;
    check_code(0.8, "start raised");
    measure(0.8, "after start rose");
    measure(0.2, "after start rose");

    // test mode, entered after an eoc, then conversions again
    check_test_mode(0.65);
    wait_eoc(20, "after test mode");
    #1;
    check_code(0.65, "after test mode");
    measure(1.3, "after test mode");
    measure(0.05, "after test mode");

    // rst_n dropped in trim slot 2
    measure(0.6, "before the reset in calibration");
    reset_pulse(3, "reset to restart calibration", released);
    repeat (41) @(posedge clk);
    #(0.6 * Period);
    if (ready || !dut.tg[3] || dut.tg[0]) fail("reset in calibration: not in trim slot 2 when rst_n fell");
    reset_pulse(4, "reset in calibration", released);
    vin = 1.05;
    check_calibration(released, "calibration after the reset in calibration");
    measure(1.05, "after the reset in calibration");
    measure(0.35, "after the reset in calibration");

    if (dut.afe.contentions != 0) fail($sformatf("%0d driver contentions in the model", dut.afe.contentions));
    $display("%0d conversions checked, %0d eoc intervals, %0d decisions, %0d contentions", conversions_checked,
             intervals_checked, dut.afe.decisions, dut.afe.contentions);
    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog
  initial begin
    #400us;
    fail("watchdog: the bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
