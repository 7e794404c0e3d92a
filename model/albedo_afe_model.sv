module albedo_afe_model (
    input  logic       trk,
    input  logic       bst,
    input  logic       rtop,
    input  logic       rlsb,
    input  logic       oos,
    input  logic       clk_cmp,
    input  logic [5:0] pg,
    input  logic [5:0] ng,
    input  logic [5:0] lb,
    input  logic [5:0] tg,
    input  logic       bias_pd,
    input  logic       cmp_en,
    input  logic       cmp_fast,
    input  real        vin,
    input  real        vin_slope,
    output logic       dcmp
);

  localparam int Plates = 12;  // b9 b8 b7 b6 b5 bd, then l4 l3 l2 l1 l0 lt
  localparam int Trims = 6;  // t4 t3 t2 t1 t0, then the half step
  localparam int Levels = 7;
  localparam int Codes = 32;
  localparam int Scalars = 18;
  localparam real Boltzmann = 1.380649e-23;

  // parameters, one a line in the file named by +params=
  real vref, vcm, temp_c, r_source, r_vcm;
  real c_top[Plates], c_lsbtop[Plates], c_trim[Trims];
  real c_top_total, c_lsbtop_total, c_bridge;
  real c_coupling_floating[Codes], c_coupling_grounded[Codes];
  real q_top_reset, q_lsbtop_reset, storage_after_reset_s;
  real offset_v, offset_slot_v, noise_v, tau_dac_s, tau_preamp_s, enable_settle_s;
  real sampler_level[Levels], ron_branch[Levels];
  real ron_top;

  // state
  real v_plate[Plates];
  real v_top, v_lsbtop, q_top, q_lsbtop;
  real v_stored, top_reset_step;
  logic top_held, lsbtop_held, storing, gates_on, stored_in_slot, noiseless;
  logic last_clk_cmp;
  real step_at_ns[2], step_v[2];
  int contentions, decisions, enable_errors;
  real enables_moved_ns;
  logic [1:0] enables_stored;
  logic stored_settled;
  longint unsigned random_state;

  // Gaussian draws from a seeded xorshift generator, the same in every simulator
  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  task automatic load(input string path);
    int fd, count;
    string line, name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model parameters: cannot open %s", path);
    count = 0;
    while ($fgets(line, fd) > 0) begin
      if ($sscanf(line, "%s %f", name, value) != 2) continue;
      if (name.substr(0, 0) == "#") continue;
      count += 1;
      case (name)
        "vref": vref = value;
        "vcm": vcm = value;
        "temp_c": temp_c = value;
        "r_source": r_source = value;
        "r_vcm": r_vcm = value;
        "c_top_total": c_top_total = value;
        "c_lsbtop_total": c_lsbtop_total = value;
        "c_bridge": c_bridge = value;
        "q_top_reset": q_top_reset = value;
        "q_lsbtop_reset": q_lsbtop_reset = value;
        "storage_after_reset_s": storage_after_reset_s = value;
        "offset_v": offset_v = value;
        "offset_slot_v": offset_slot_v = value;
        "noise_v": noise_v = value;
        "tau_dac_s": tau_dac_s = value;
        "tau_preamp_s": tau_preamp_s = value;
        "enable_settle_s": enable_settle_s = value;
        "ron_top": ron_top = value;
        default: if (!indexed(name, value)) $fatal(1, "model parameters: unknown name %s", name);
      endcase
    end
    $fclose(fd);
    if (count != Scalars + 2 * Plates + Trims + 2 * Codes + 2 * Levels)
      $fatal(1, "model parameters: %0d lines in %s, expected %0d", count, path,
             Scalars + 2 * Plates + Trims + 2 * Codes + 2 * Levels);
  endtask

  function automatic bit indexed(string name, real value);
    string plates[Plates] = '{"b9", "b8", "b7", "b6", "b5", "bd", "l4", "l3", "l2", "l1", "l0", "lt"};
    string trims[Trims] = '{"t4", "t3", "t2", "t1", "t0", "th"};
    for (int i = 0; i < Plates; i++) begin
      if (name == {"c_top_", plates[i]}) begin
        c_top[i] = value;
        return 1;
      end
      if (name == {"c_lsbtop_", plates[i]}) begin
        c_lsbtop[i] = value;
        return 1;
      end
    end
    for (int i = 0; i < Trims; i++)
      if (name == {"c_trim_", trims[i]}) begin
        c_trim[i] = value;
        return 1;
      end
    for (int i = 0; i < Codes; i++) begin
      if (name == $sformatf("c_coupling_half_floating_%0d", i)) begin
        c_coupling_floating[i] = value;
        return 1;
      end
      if (name == $sformatf("c_coupling_half_grounded_%0d", i)) begin
        c_coupling_grounded[i] = value;
        return 1;
      end
    end
    for (int i = 0; i < Levels; i++) begin
      if (name == $sformatf("sampler_level_%0d", i)) begin
        sampler_level[i] = value;
        return 1;
      end
      if (name == $sformatf("ron_branch_%0d", i)) begin
        ron_branch[i] = value;
        return 1;
      end
    end
    return 0;
  endfunction

  // tracking lag: Elmore delay of the branch, the top switch and both sources
  function automatic real tau(real level);
    real c_msb, ron;
    int i;
    c_msb = 0.0;
    for (int k = 0; k < 6; k++) c_msb += c_top[k];
    i = 0;
    while (i < Levels - 2 && level > sampler_level[i+1]) i++;
    ron = ron_branch[i] + (ron_branch[i+1] - ron_branch[i]) * (level - sampler_level[i]) /
        (sampler_level[i+1] - sampler_level[i]);
    return ron * c_top[0] + (ron_top + r_vcm + r_source) * c_msb;
  endfunction

  // lsbtop at the trim switches' state: the single steps, and what the floating
  // plates' coupling to each other adds in that state
  function automatic real c_lsbtop_now();
    real c;
    c = c_lsbtop_total;
    for (int i = 0; i < Trims; i++) if (tg[Trims-1-i]) c += c_trim[i];
    return c + (tg[0] ? c_coupling_grounded[tg[5:1]] : c_coupling_floating[tg[5:1]]);
  endfunction

  // charge of top and lsbtop: Q = C V - Cb V_other - sum of plate couplings
  function automatic real charge_top();
    real q;
    q = c_top_total * v_top - c_bridge * v_lsbtop;
    for (int k = 0; k < Plates; k++) q -= c_top[k] * v_plate[k];
    return q;
  endfunction

  function automatic real charge_lsbtop();
    real q;
    q = c_lsbtop_now() * v_lsbtop - c_bridge * v_top;
    for (int k = 0; k < Plates; k++) q -= c_lsbtop[k] * v_plate[k];
    return q;
  endfunction

  // what the MSB plates hold while the gates are on
  function automatic real tracked_input();
    return vin - tau(vin) * vin_slope;
  endfunction

  task automatic drive_plates();
    real sampled;
    sampled = tracked_input();
    for (int k = 0; k < 6; k++) begin
      logic p_on, n_on;
      p_on = !pg[5-k];
      n_on = ng[5-k];
      if (p_on && n_on || trk && (p_on || n_on)) contentions += 1;
      if (trk) v_plate[k] = sampled;
      else if (p_on) v_plate[k] = vref;
      else if (n_on) v_plate[k] = 0.0;
    end
    for (int k = 6; k < Plates; k++) v_plate[k] = lb[11-k] ? 0.0 : vref;
  endtask

  // top and lsbtop from their charges, with the plates where they are now
  task automatic settle();
    real a_top, a_lsbtop, c_ll, det;
    a_top = q_top;
    a_lsbtop = q_lsbtop;
    for (int k = 0; k < Plates; k++) begin
      a_top += c_top[k] * v_plate[k];
      a_lsbtop += c_lsbtop[k] * v_plate[k];
    end
    c_ll = c_lsbtop_now();
    if (top_held && lsbtop_held) begin
      v_top = vcm;
      v_lsbtop = 0.0;
    end else if (top_held) begin
      v_top = vcm;
      v_lsbtop = (a_lsbtop + c_bridge * v_top) / c_ll;
    end else if (lsbtop_held) begin
      v_lsbtop = 0.0;
      v_top = (a_top + c_bridge * v_lsbtop) / c_top_total;
    end else begin
      det = c_top_total * c_ll - c_bridge * c_bridge;
      v_top = (c_ll * a_top + c_bridge * a_lsbtop) / det;
      v_lsbtop = (c_bridge * a_top + c_top_total * a_lsbtop) / det;
    end
  endtask

  // share of a step of top not yet seen at the latch input after t seconds:
  // the dac and the preamplifier chain as two poles in cascade
  function automatic real residue(real t);
    real t1, t2;
    t1 = tau_dac_s;
    t2 = tau_preamp_s;
    if (t < 0.0) return 1.0;
    if (t1 - t2 < 1e-3 * t2 && t2 - t1 < 1e-3 * t2) t1 = 0.999 * t2;
    return (t1 * $exp(-t / t1) - t2 * $exp(-t / t2)) / (t1 - t2);
  endfunction

  function automatic real ktc(real capacitance);
    return noiseless ? 0.0 : $sqrt(Boltzmann * (temp_c + 273.15) * capacitance);
  endfunction

  // One evaluation for all controls that move in a time step. A reset that
  // opens leaves its charge, plus kT/C, on the node.
  task automatic update();
    logic stores_now, opens_top;
    real v_before, v_seen, fraction;

    // the plates followed the input up to this edge if the gates were on
    if (gates_on) begin
      for (int k = 0; k < 6; k++) v_plate[k] = tracked_input();
      settle();
    end
    gates_on = trk;

    stores_now = storing && !oos;
    opens_top = top_held && !rtop;
    storing = oos;

    if (opens_top) q_top = charge_top() + q_top_reset + ktc(c_top_total) * gaussian();
    if (lsbtop_held && !rlsb) q_lsbtop = charge_lsbtop() + q_lsbtop_reset + ktc(c_lsbtop_now()) * gaussian();
    top_held = rtop;
    lsbtop_held = rlsb;

    v_before = v_top;
    drive_plates();
    settle();
    if (v_top != v_before) begin
      step_at_ns[1] = step_at_ns[0];
      step_v[1] = step_v[0];
      step_at_ns[0] = $realtime;
      step_v[0] = v_top - v_before;
    end
    if (opens_top) top_reset_step = v_top - v_before;

    // Storage ending on the top switch's edge keeps the share of its charge that
    // the chain has passed by then. In a slot the resets open clocks earlier and
    // their charge is stored whole: the slot's own offset holds what is left.
    if (stores_now) begin
      stored_settled = enables_settled();
      enables_stored = {cmp_en, cmp_fast};
      stored_in_slot = !top_held && !opens_top;
      if (top_held || stored_in_slot) v_stored = v_top;
      else begin
        fraction = storage_after_reset_s > 0.0 ? 1.0 - $exp(-storage_after_reset_s / tau_preamp_s) : 0.0;
        v_stored = v_top - (1.0 - fraction) * top_reset_step;
      end
    end
    if (top_held) q_top = charge_top();
    if (lsbtop_held) q_lsbtop = charge_lsbtop();

    if (clk_cmp && !last_clk_cmp) begin
      if (!enables_settled())
        enable_error($sformatf("latch fired with bias_pd %b cmp_en %b, %0.2f ns after the enables changed", bias_pd,
                               cmp_en, $realtime - enables_moved_ns));
      else if (!stored_settled || enables_stored != {cmp_en, cmp_fast})
        enable_error("latch fired on an offset stored before the enables settled or changed since");
      v_seen = v_top;
      for (int i = 0; i < 2; i++) v_seen -= step_v[i] * residue(($realtime - step_at_ns[i]) * 1e-9);
      dcmp = (v_seen - v_stored - (stored_in_slot ? offset_slot_v : offset_v) + noise_v * gaussian()) > 0.0;
      decisions += 1;
    end
    last_clk_cmp = clk_cmp;
  endtask

  // The chain needs enable_settle_s after an enable or current change before
  // the offset that it stores holds, and decides only while powered.
  task automatic enable_error(input string what);
    enable_errors += 1;
    if (enable_errors <= 20) $display("model error at %0.2f ns: %s", $realtime, what);
  endtask

  function automatic logic enables_settled();
    return !bias_pd && cmp_en && ($realtime - enables_moved_ns) * 1e-9 >= enable_settle_s;
  endfunction

  always @(posedge bias_pd or negedge bias_pd or posedge cmp_en or negedge cmp_en or posedge cmp_fast or negedge cmp_fast)
    enables_moved_ns = $realtime;

  initial begin
    string path;
    longint unsigned seed;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    random_state = 64'h9e3779b97f4a7c15 ^ (seed * 64'hbf58476d1ce4e5b9);
    if (random_state == 0) random_state = 1;
    load(path);
    noiseless = $test$plusargs("noiseless");
    if (noiseless) noise_v = 0.0;
    foreach (v_plate[k]) v_plate[k] = 0.0;
    v_top = vcm;
    v_lsbtop = 0.0;
    v_stored = vcm;
    top_reset_step = 0.0;
    stored_in_slot = 1'b0;
    top_held = 1'b1;
    lsbtop_held = 1'b1;
    storing = 1'b1;
    gates_on = 1'b0;
    last_clk_cmp = 1'b0;
    contentions = 0;
    decisions = 0;
    enable_errors = 0;
    enables_moved_ns = -1e9;
    enables_stored = 2'b10;
    stored_settled = 1'b1;
    dcmp = 1'b0;
    foreach (step_v[i]) begin
      step_v[i] = 0.0;
      step_at_ns[i] = 0.0;
    end
    q_top = charge_top();
    q_lsbtop = charge_lsbtop();
  end

  // the controls are read 1 ps after they move, so that every bit of one edge is seen together
  always @(trk, bst, rtop, rlsb, oos, clk_cmp, pg, ng, lb, tg) begin
    #1ps;
    update();
  end

endmodule
