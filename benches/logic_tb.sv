module logic_tb;

  localparam real Period = 62.5;
  localparam int Plates = 12;
  localparam int SlotClocks = 6;
  // clocks to the first trim slot after a reset release, five slots, and the last weighing's return
  localparam int ReleaseClocks = 25;
  localparam int CalibrationClocks = ReleaseClocks + 5 * SlotClocks + 1;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b1, test_dac = 1'b0, pd = 1'b0, fast = 1'b0;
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
  localparam logic [32:0] ResetControls = {
      1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 6'b111101, 6'b111101, 6'b111111, 6'b100000, 1'b1, 1'b0, 1'b0
  };

  function automatic logic [32:0] control_bits();
    return {dut.trk, dut.bst, dut.rtop, dut.rlsb, dut.oos, dut.clk_cmp, dut.pg, dut.ng, dut.lb, dut.tg, dut.bias_pd,
            dut.cmp_en, dut.cmp_fast};
  endfunction

  // tracking added by the controller after an enable change, and its wait after a power-down
  int enable_clocks, enable_clocks_fast, wake_clocks;

  function automatic int stretch(input logic fast_mode);
    return fast_mode ? enable_clocks_fast : enable_clocks;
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
  always @(dut.trk, dut.rtop, dut.rlsb, dut.oos, dut.pg, dut.ng, dut.lb, dut.tg, dut.bias_pd, dut.cmp_en, dut.cmp_fast)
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

  // The comparator decides only while powered and enabled. An enable or
  // current change happens only while top is reset and storing, and the next
  // end of storage follows it by the stretch and the normal tracking at least.
  realtime enables_moved = -1.0e9;
  always @(posedge dut.clk_cmp)
    if (!resetting && (dut.bias_pd || !dut.cmp_en))
      fail($sformatf("latch fired with bias_pd %b cmp_en %b", dut.bias_pd, dut.cmp_en));
  always @(posedge dut.cmp_en or dut.cmp_fast)
    if (rst_n && !resetting) begin
      enables_moved = $realtime;
      if (!dut.oos || !dut.rtop)
        fail($sformatf("cmp_en %b cmp_fast %b changed with oos %b rtop %b", dut.cmp_en, dut.cmp_fast, dut.oos,
                       dut.rtop));
    end
  always @(negedge dut.oos) begin
    realtime ended;
    ended = $realtime;
    #0.01;
    if (!resetting && !dut.rtop && ended - enables_moved < (4 + enable_clocks) * Period - 0.01)
      fail($sformatf("storage ended %0.2f ns after an enable change, less than %0d clocks", ended - enables_moved,
                     4 + enable_clocks));
  end

  // powered down: plates, resets and comparator as the power-down leaves
  // them; the reset controls, bias off, last until the first edge after the
  // reset synchroniser lets go
  realtime reset_rose = -1.0e9;
  always @(posedge rst_n) reset_rose = $realtime;

  always @(posedge clk or negedge clk) begin
    #5;
    if (!resetting && rst_n && dut.bias_pd && !(control_bits() == ResetControls && $realtime - reset_rose < 3.5 * Period)
        && control_bits() != {
            1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 6'b111111, 6'b111111, 6'b111111, 6'b111111, 1'b1, 1'b0, dut.cmp_fast})
      fail($sformatf("powered down with controls %b", control_bits()));
  end

  // ready stays high once calibrated, whatever the power mode
  always @(negedge ready) if (!resetting) fail("ready fell without a reset");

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
  // After a wake the slots begin lead clocks after cmp_en rose, not 25.
  task automatic check_calibration(input realtime released, input string label, input int lead = ReleaseClocks);
    logic [5:0] tg_low[CalibrationClocks+1];
    realtime edge_at[CalibrationClocks+1];
    logic [5:0] expected;
    int found, slot, clocks, fired, last;

    latch_fired.delete();
    clocks = 0;
    last = lead + 5 * SlotClocks + 1;
    while (!ready && clocks < last + 8) begin
      @(posedge clk);
      clocks += 1;
      if (clocks <= last) edge_at[clocks] = $realtime;
      #(Period / 2.0 + 15.0);
      if (clocks <= last) tg_low[clocks] = dut.tg;
      if (!ready && trim != 0) fail($sformatf("%s: trim %0d before ready", label, trim));
      if (!ready && eoc) fail($sformatf("%s: eoc during calibration", label));
    end
    if (!ready) begin
      fail($sformatf("%s: no ready within %0d clocks of the release", label, clocks));
      return;
    end

    if (lead == ReleaseClocks && ready_rose - released > 3500.0)
      fail($sformatf("%s: ready %0.2f ns after rst_n rose, more than 3.5 us", label, ready_rose - released));
    if (clocks != last)
      fail($sformatf("%s: ready on rising edge %0d after the release, not %0d", label, clocks, last));
    found = int'(trim);
    $display("%s: ready %0.2f ns after the release, trim %0d", label, ready_rose - released, found);
    if (found != expected_trim) fail($sformatf("%s: trim %0d found, %0d expected", label, found, expected_trim));
    if (clocks != last) return;

    // order of the trial bits: each set for its 6-clock slot, MSB first, the decided bits above it,
    // and held into the first clock after its decision while the lsb array comes back
    for (int n = 1; n <= last; n++) begin
      if (n <= lead) expected = 6'b100000;
      else if (n < last) begin
        slot = 4 - (n - lead - 1) / SlotClocks;
        expected = {5'((found >> (slot + 1)) << (slot + 1)) | 5'(1 << slot), 1'b0};
      end else expected = {5'(found), 1'b1};
      if (tg_low[n] !== expected)
        fail($sformatf("%s: tg %b in clock %0d after the release, expected %b", label, tg_low[n], n, expected));
    end

    fired = 0;
    foreach (latch_fired[i])
      if (latch_fired[i] > released && latch_fired[i] < ready_rose) begin
        if (fired < 5 && magnitude(latch_fired[i] - edge_at[lead-1+SlotClocks*(fired+1)] - Period / 2.0) > 0.01)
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

  // the MSB array at 512 (b9 driven high, the rest and the dummy low)
  function automatic bit msb_at_mid_scale();
    return dut.pg[5:0] == 6'b011111 && dut.ng[5:0] == 6'b011111;
  endfunction

  realtime gates_fell = -1.0;
  always @(negedge dut.trk) if (!resetting) gates_fell = $realtime;

  int eoc_seen = 0;
  always @(posedge eoc) eoc_seen += 1;

  // Power-down entry, read once a half clock from the call (just after pd
  // rose) until bias_pd rises: the TGs and boost open first, the DAC is at 512
  // with both resets closed at least 10 ns later (not from a calibration slot),
  // then every plate goes to ground, the trim switches move only a half clock
  // or more after lsbtop's reset closed with the lsb array at ground, and the
  // enables drop last. A conversion cut in its bit cycles parks first, with no
  // eoc. The step of each kind is checked where it first appears.
  typedef enum {
    FromTracking,
    FromBitCycle,
    FromPark,
    FromSlot,
    FromTestHold,
    FromWake
  } entry_t;

  task automatic check_power_down(input string label, input entry_t kind, input int eocs);
    localparam int Steps = 48;
    logic [32:0] state[Steps+1];
    realtime at[Steps+1];
    int off, ground, mid, parked, eocs_before, steps, i;

    eocs_before = eoc_seen;
    state[0] = control_bits();
    at[0] = $realtime;
    off = -1;
    ground = -1;
    mid = -1;
    parked = -1;
    steps = 0;
    while (steps < Steps && off < 0) begin
      steps += 1;
      i = steps;
      @(posedge clk or negedge clk);
      at[i] = $realtime;
      #5;
      state[i] = control_bits();
      if (dut.bias_pd) off = i;
      if (ground < 0 && dut.pg == 6'b111111 && dut.ng == 6'b111111 && dut.lb == 6'b111111 && dut.rtop && dut.rlsb
          && !dut.trk)
        ground = i;
      if (mid < 0 && msb_at_mid_scale() && dut.rtop && dut.rlsb && !dut.trk && !dut.bst) begin
        mid = i;
        if ($realtime - 5.0 - gates_fell < 10.0)
          fail($sformatf("%s: DAC at 512 %0.2f ns after the TGs opened", label, $realtime - 5.0 - gates_fell));
      end
      if (parked >= 0 && (dut.trk || dut.bst)) fail($sformatf("%s: trk %b bst %b on the way down", label, dut.trk, dut.bst));
      if (parked < 0 && dut.rtop && !dut.trk) begin
        parked = i;
        if ((kind == FromBitCycle || kind == FromTestHold) && !(msb_at_mid_scale() && dut.oos))
          fail($sformatf("%s: top switch closed with pg %b ng %b oos %b, not parked at 512", label, dut.pg, dut.ng,
                         dut.oos));
        if (kind == FromTestHold && dut.rlsb) fail($sformatf("%s: lsbtop reset as the DAC parked", label));
      end
    end
    if (off < 0) begin
      fail($sformatf("%s: bias_pd not high %0d half clocks after pd rose", label, Steps));
      off = Steps + 1;
    end
    if (off <= Steps) analyse_power_down(label, kind, state, at, off, ground, mid);
    if (eoc_seen - eocs_before != eocs)
      fail($sformatf("%s: %0d eoc on the way down, expected %0d", label, eoc_seen - eocs_before, eocs));
  endtask

  task automatic analyse_power_down(input string label, input entry_t kind, input logic [32:0] state[49],
                                    input realtime at[49], input int off, input int ground, input int mid);
    logic [5:0] tg_before;
    bit lsbtop_reset;

    // the plates reach ground before the enables drop, and stay there
    if (ground < 0 || ground >= off)
      fail($sformatf("%s: plates at ground in step %0d, enables off in %0d", label, ground, off));
    else
      for (int i = ground; i <= off; i++)
        if (state[i][26:9] != {6'b111111, 6'b111111, 6'b111111}) fail($sformatf("%s: a plate left ground", label));

    // the DAC at 512 with both resets closed, between the TGs and ground
    if (kind != FromSlot && kind != FromWake && (mid < 0 || mid >= ground))
      fail($sformatf("%s: DAC at 512 with the resets closed in step %0d, plates at ground in %0d", label, mid,
                     ground));

    // trim switches only after lsbtop's reset, and before the enables
    lsbtop_reset = 1'b0;
    tg_before = state[0][8:3];
    for (int i = 1; i <= off; i++) begin
      if (state[i][8:3] != tg_before) begin
        if (!lsbtop_reset)
          fail($sformatf("%s: trim switches %b to %b before lsbtop was reset", label, tg_before, state[i][8:3]));
        if (i == off) fail($sformatf("%s: trim switches moved with the enables", label));
      end
      tg_before = state[i][8:3];
      lsbtop_reset = state[i][29] && state[i][14:9] == 6'b111111;
    end

    // the enables last, everything else as the monitor wants it
    if (state[off][32:3] != state[off-1][32:3])
      fail($sformatf("%s: controls moved with the enables", label));
    $display("%s: powered down %0.2f ns after pd rose", label, at[off] - at[0]);
  endtask

  // Wake: bias_pd falls and cmp_en rises on one edge within three clocks of
  // pd's fall, and the first conversion's eoc comes within 2 us of it.
  task automatic wake(input real level, input string label, input bit converts = 1'b1);
    realtime fell;
    @(negedge clk);
    #10;
    vin = level;
    pd = 1'b0;
    fell = $realtime;
    disrupted_at = $realtime;
    wait (!dut.bias_pd);
    if ($realtime - fell > 3.0 * Period) fail($sformatf("%s: bias_pd fell %0.2f ns after pd", label, $realtime - fell));
    #1;
    if (!dut.cmp_en) fail($sformatf("%s: bias_pd fell without cmp_en", label));
    if (converts) begin
      wait_eoc(40, label);
      if ($realtime - fell > 2000.0) fail($sformatf("%s: first eoc %0.2f ns after pd fell", label, $realtime - fell));
      $display("%s: first eoc %0.2f ns after pd fell", label, $realtime - fell);
      #1;
      check_code(level, label);
    end
  endtask

  task automatic check_idle(input string label);
    if (!dut.trk || !dut.rtop || dut.bst || dut.cmp_en || dut.bias_pd)
      fail($sformatf("%s: trk %b rtop %b bst %b cmp_en %b bias_pd %b, not tracking unboosted with the comparator off",
                     label, dut.trk, dut.rtop, dut.bst, dut.cmp_en, dut.bias_pd));
  endtask

  // start raised between edges after an idle: the comparator comes on at the
  // next edge, and the first eoc follows the stretch and one conversion
  task automatic start_after_idle(input real level, input string label);
    @(negedge clk);
    #10;
    vin = level;
    start = 1'b1;
    raised = $realtime;
    wait_eoc(16 + stretch(fast) + 2, label);
    if ($realtime - raised > (15.5 + stretch(fast) + 1) * Period)
      fail($sformatf("%s: first eoc after %0.2f ns, more than %0d.5 clocks", label, $realtime - raised,
                     16 + stretch(fast)));
    #1;
    check_code(level, label);
  endtask

  // After a wake in test mode the DAC tracks and sits at 512 with top reset
  // before top is let go, then follows test_code.
  task automatic check_test_reentry(input logic [9:0] code);
    bit tracked;
    int steps;
    tracked = 1'b0;
    steps = 0;
    while (steps < 80 && (dut.rtop || !tracked)) begin
      @(posedge clk or negedge clk);
      #5;
      steps += 1;
      if (dut.trk) tracked = 1'b1;
    end
    if (dut.rtop || !tracked) fail($sformatf("test re-entry: top let go %b, tracked %b", !dut.rtop, tracked));
    else begin
      if (plate_code() != 512) fail($sformatf("test re-entry: plates at %0d when top was let go", plate_code()));
      @(posedge clk);
      #15;
      if (plate_code() != int'(code))
        fail($sformatf("test re-entry: plates at %0d, test_code %0d", plate_code(), code));
    end
  endtask

  // fast changed just after an eoc: cmp_fast follows only where tracking
  // starts, and that conversion is longer by the stretch
  task automatic change_fast(input logic level, input string label);
    realtime last;
    int clocks;
    @(posedge eoc);
    last = $realtime;
    #10;
    fast = level;
    disrupted_at = $realtime;
    clocks = 0;
    while (dut.cmp_fast !== level && clocks < 40) begin
      @(posedge clk);
      #0.01;
      clocks += 1;
    end
    if (dut.cmp_fast !== level) fail($sformatf("%s: cmp_fast %b 40 clocks after fast moved", label, dut.cmp_fast));
    else begin
      disrupted_at = $realtime;
      if (!dut.trk || trk_rose != fast_moved)
        fail($sformatf("%s: cmp_fast moved at %0.2f ns, not as tracking started", label, fast_moved));
      @(posedge eoc);
      if (magnitude($realtime - last - (32 + stretch(level)) * Period) > 0.01)
        fail($sformatf("%s: eoc %0.2f ns after the one before the change, not %0d clocks", label, $realtime - last,
                       32 + stretch(level)));
    end
  endtask

  realtime trk_rose = -1.0, fast_moved = -1.0;
  always @(posedge dut.trk) trk_rose = $realtime;
  always @(posedge dut.cmp_fast or negedge dut.cmp_fast) fast_moved = $realtime;

  task automatic raise_pd();
    pd = 1'b1;
    disrupted_at = $realtime;
  endtask

  // pd seen by the controller in count c of a conversion (count 0 begins on
  // the first rising edge after eoc), so the power-down begins on the edge
  // that ends it
  task automatic pd_in_count(input int c, input real level);
    entry_t kind;
    int eocs;
    string label;
    vin = level;
    @(posedge eoc);
    if (c == 1) #10;
    else begin
      repeat (c - 1) @(posedge clk);
      #(Period / 2.0 + 10.0);
    end
    raise_pd();
    label = $sformatf("pd in count %0d", c);
    kind = c <= 3 ? FromTracking : c <= 13 ? FromBitCycle : FromPark;
    eocs = c >= 14 ? 1 : 0;
    check_power_down(label, kind, eocs);
    repeat (6 + c) @(posedge clk);
    wake(level, {label, ", wake"});
    measure(level, {label, ", after the wake"});
  endtask

  realtime released, raised;
  real levels[$];

  initial begin
    string path;
    enable_clocks = dut.ctrl.EnableClocks;
    enable_clocks_fast = dut.ctrl.EnableClocksFast;
    wake_clocks = dut.ctrl.WakeClocks;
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
    check_idle("start low");
    start_after_idle(0.8, "start raised");
    measure(0.8, "after start rose");
    measure(0.2, "after start rose");

    // test mode, entered after an eoc, then conversions again
    check_test_mode(0.65);
    wait_eoc(20, "after test mode");
    #1;
    check_code(0.65, "after test mode");
    measure(1.3, "after test mode");
    measure(0.05, "after test mode");

    // power-down in every clock of a conversion, each followed by a wake and two conversions
    for (int c = 1; c <= 15; c++) pd_in_count(c, vref * real'(next_code()) / 1024.0 + 0.37 * lsb);

    // power-down again in the wake
    measure(0.85, "before pd in the wake");
    raise_pd();
    check_power_down("pd before the wake", FromTracking, 0);
    repeat (10) @(posedge clk);
    wake(0.85, "pd in the wake, first wake", 1'b0);
    repeat (2) @(posedge clk);
    #10;
    raise_pd();
    check_power_down("pd in the wake", FromWake, 0);
    repeat (10) @(posedge clk);
    wake(0.85, "pd in the wake, second wake");
    measure(0.6, "after pd in the wake");

    // power-down while idle, a wake back into idle, then a conversion
    measure(0.4, "before idle");
    start = 1'b0;
    disrupted_at = $realtime;
    repeat (20) @(posedge clk);
    #15;
    check_idle("idle before pd");
    raise_pd();
    check_power_down("pd in idle", FromTracking, 0);
    repeat (10) @(posedge clk);
    wake(0.4, "pd in idle, wake", 1'b0);
    repeat (20) @(posedge clk);
    #15;
    check_idle("idle after the wake");
    start_after_idle(0.4, "start after the wake");
    measure(1.1, "after the wake in idle");

    // power-down in the test hold, and re-entry through the test entry
    test_dac = 1'b1;
    test_code = 10'd1023;
    disrupted_at = $realtime;
    repeat (16) @(posedge clk);
    #15;
    if (dut.rtop || plate_code() != 1023) fail("pd in test mode: not holding test_code 1023");
    @(negedge clk);
    #10;
    raise_pd();
    check_power_down("pd in test mode", FromTestHold, 0);
    repeat (10) @(posedge clk);
    wake(0.7, "pd in test mode, wake", 1'b0);
    check_test_reentry(10'd1023);
    @(negedge clk);
    #10;
    vin = 0.7;
    test_dac = 1'b0;
    disrupted_at = $realtime;
    wait_eoc(20, "after test mode with pd");
    #1;
    check_code(0.7, "after test mode with pd");

    // fast high and low, taken where tracking starts, with conversions in both states
    change_fast(1'b1, "fast raised");
    for (int i = 0; i < 8; i++) measure(vref * real'(next_code()) / 1024.0 + 0.37 * lsb, "fast");
    pd_in_count(9, 0.33);
    change_fast(1'b0, "fast lowered");
    measure(0.9, "after fast lowered");

    // a pulse on fast between two tracking starts is not taken
    @(posedge eoc);
    vin = 0.25;
    repeat (3) @(posedge clk);
    fast = 1'b1;
    repeat (6) @(posedge clk);
    fast = 1'b0;
    wait_eoc(20, "after a fast pulse");
    #1;
    check_code(0.25, "after a fast pulse");
    if (dut.cmp_fast) fail("fast pulse: cmp_fast high");
    measure(0.55, "after a fast pulse");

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

    // Power-down in calibration, in the wait, at the weighing of slot 3 and in
    // the storage of slot 1, with fast high. Each cut restarts from the first
    // slot after the wake, and the last calibration runs whole.
    fast = 1'b1;
    reset_pulse(3, "reset before pd in calibration", released);
    repeat (10) @(posedge clk);
    #(Period / 2.0 + 10.0);
    raise_pd();
    check_power_down("pd in the calibration wait", FromSlot, 0);
    repeat (8) @(posedge clk);
    wake(0.5, "pd in the calibration wait, wake", 1'b0);
    repeat (wake_clocks + SlotClocks + 3) @(posedge clk);
    #(Period / 2.0 + 10.0);
    if (ready || dut.rtop || !dut.oos || !dut.tg[4]) fail("pd at a weighing: not in slot 3 two clocks before it");
    raise_pd();
    check_power_down("pd at the weighing of slot 3", FromSlot, 0);
    repeat (8) @(posedge clk);
    wake(0.5, "pd at a weighing, wake", 1'b0);
    repeat (wake_clocks + 3 * SlotClocks + 1) @(posedge clk);
    #(Period / 2.0 + 10.0);
    if (ready || dut.rtop || !dut.oos || !dut.tg[2]) fail("pd in storage: not storing in slot 1");
    raise_pd();
    check_power_down("pd in the storage of slot 1", FromSlot, 0);
    repeat (8) @(posedge clk);
    wake(0.5, "pd in storage, wake", 1'b0);
    check_calibration($realtime, "calibration after pd", wake_clocks);
    measure(0.5, "after the calibration cut by pd");
    measure(1.45, "after the calibration cut by pd");
    if (!dut.cmp_fast) fail("calibration with fast high: cmp_fast low");
    change_fast(1'b0, "fast lowered after calibration");
    measure(0.15, "after the calibration cut by pd");

    if (dut.afe.contentions != 0) fail($sformatf("%0d driver contentions in the model", dut.afe.contentions));
    if (dut.afe.enable_errors != 0) fail($sformatf("%0d enable errors in the model", dut.afe.enable_errors));
    $display("%0d conversions checked, %0d eoc intervals, %0d decisions, %0d contentions", conversions_checked,
             intervals_checked, dut.afe.decisions, dut.afe.contentions);
    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog
  initial begin
    #800us;
    fail("watchdog: the bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
