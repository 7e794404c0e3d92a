module albedo_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       test_dac,
    input  logic [9:0] test_code,
    input  logic       pd,
    input  logic       fast,
    input  logic       dcmp,
    output logic       trk,
    output logic       bst,
    output logic       rtop,
    output logic       rlsb,
    output logic       oos,
    output logic       clk_cmp,
    output logic [5:0] pg,
    output logic [5:0] ng,
    output logic [5:0] lb,
    output logic [5:0] tg,
    output logic       bias_pd,
    output logic       cmp_en,
    output logic       cmp_fast,
    output logic [9:0] dout,
    output logic       eoc,
    output logic       ready,
    output logic [4:0] trim
);

  // pg, ng: {b9, b8, b7, b6, b5, dummy}
  // lb: {l4, l3, l2, l1, l0, termination}
  // tg: {t4, t3, t2, t1, t0, half step}

  localparam int WaitClocks = 23;

  // The bias is back within 1 % about 0.4 us after bias_pd falls at ss_cold.
  localparam int WakeClocks = 8;

  // Tracking is stretched after cmp_en rises or cmp_fast changes, so that the
  // chain has settled before its offset is stored: 187.5 ns at the clock of
  // each mode (16 MHz with fast low, 32 MHz with fast high).
  localparam int EnableClocks = 3;
  localparam int EnableClocksFast = 6;

  typedef enum logic [3:0] {
    Wait,
    Slot,
    Return,
    Convert,
    TestEntry,
    TestHold,
    Release,
    Idle,
    Enable,
    Down,
    Off,
    Wake
  } mode_t;

  typedef struct packed {
    logic       trk;
    logic       bst;
    logic       rtop;
    logic       rlsb;
    logic       oos;
    logic       clk_cmp;
    logic [5:0] pg;
    logic [5:0] ng;
    logic [5:0] lb;
    logic [5:0] tg;
    logic       bias_pd;
    logic       cmp_en;
    logic       cmp_fast;
    logic       eoc;
  } phase_t;

  // reset synchroniser
  logic [1:0] sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  assign rst_sync_n = sync[1];

  // pd and fast synchronisers
  logic [1:0] pd_sync, fast_sync;
  logic       pd_seen, fast_seen;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      pd_sync   <= 2'b00;
      fast_sync <= 2'b00;
    end else begin
      pd_sync   <= {pd_sync[0], pd};
      fast_sync <= {fast_sync[0], fast};
    end

  assign pd_seen   = pd_sync[1];
  assign fast_seen = fast_sync[1];

  // The wait state's plates, resets and trial trim 10000, with the bias held
  // off until the reset is released, so that pd needs no clock to be obeyed
  // while rst_n is low.
  localparam phase_t ResetControls = {
      1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 6'b111101, 6'b111101, 6'b111111, 6'b100000, 1'b1, 1'b0, 1'b0, 1'b0
  };

  // state
  mode_t      mode, mode_next;
  logic [4:0] count, count_next;
  logic [2:0] slot, slot_next;
  logic [9:0] sar, sar_next;
  logic [4:0] trim_reg, trim_next;
  logic [4:0] weighed;
  logic [9:0] dout_next;
  logic       ready_next;
  logic       fresh, fresh_next;
  logic       fast_taken, fast_next;
  logic       from_slot, from_slot_next;
  phase_t     kept, kept_next, ctl;

  // Power-down is taken through the end path of the step in progress, and
  // begins at the step that this path needs (Down, below).
  logic       down, down_from_slot, tracking;
  logic [4:0] down_step;

  always_comb begin
    mode_next  = mode;
    count_next = count + 5'd1;
    slot_next  = slot;
    sar_next   = sar;
    trim_next  = trim_reg;
    dout_next  = dout;
    ready_next = ready;
    fresh_next = 1'b0;
    fast_next  = fast_taken;
    from_slot_next = from_slot;
    down = 1'b0;
    down_from_slot = 1'b0;
    down_step = '0;
    tracking = 1'b0;

    case (mode)
      Wait: begin
        if (count < 5'(WaitClocks - EnableClocks)) fast_next = fast_seen;
        if (pd_seen) {down, down_from_slot, down_step} = {1'b1, 1'b1, 5'd1};
        else if (count == 5'(WaitClocks - 1)) begin
          mode_next  = Slot;
          count_next = '0;
          slot_next  = 3'd4;
        end
      end

      // one trim bit a slot, the trial bit set until the decision
      Slot:
        if (pd_seen) {down, down_from_slot, down_step} = {1'b1, 1'b1, count == 5'd5 ? 5'd0 : 5'd1};
        else if (count == 5'd5) begin
          count_next = '0;
          if (!dcmp) trim_next[slot] = 1'b0;
          if (slot == 3'd0) mode_next = Return;
          else begin
            slot_next = slot - 3'd1;
            trim_next[slot-3'd1] = 1'b1;
          end
        end

      // the last weighing's lsb array back to ground, then park
      Return: begin
        mode_next  = Release;
        count_next = '0;
        ready_next = 1'b1;
        if (pd_seen) {down, down_from_slot, down_step} = {1'b1, 1'b1, 5'd1};
      end

      // tracking until count 4, then ten bit cycles
      Convert: begin
        if (count == 5'd3) begin
          if (test_dac) begin
            mode_next  = TestEntry;
            count_next = '0;
          end else if (!start) begin
            mode_next  = Idle;
            count_next = '0;
          end
        end

        if (count == 5'd4) sar_next = 10'b10_0000_0000;

        if (count >= 5'd5 && count <= 5'd14) begin
          if (dcmp) sar_next[4'(5'd14 - count)] = 1'b0;
          if (count != 5'd14) sar_next[4'(5'd13 - count)] = 1'b1;
        end

        if (count == 5'd14) begin
          dout_next  = sar_next;
          fresh_next = 1'b1;
        end

        if (count == 5'd15) tracking = 1'b1;

        // A cut conversion parks as after its last decision, with no eoc,
        // and is powered down from the park.
        if (pd_seen && count <= 5'd3) {down, down_from_slot, down_step} = {1'b1, 1'b0, 5'd0};
        if (pd_seen && count >= 5'd4 && count <= 5'd13) begin
          mode_next  = Convert;
          count_next = 5'd15;
          sar_next   = count == 5'd4 ? 10'b10_0000_0000 : sar;
        end
      end

      // track once with the code at mid-scale, then follow test_code
      TestEntry: begin
        sar_next = 10'b10_0000_0000;
        if (pd_seen) {down, down_from_slot, down_step} = {1'b1, 1'b0, 5'd0};
        else if (count == 5'd3) mode_next = TestHold;
      end

      TestHold: begin
        count_next = count;
        sar_next   = test_code;
        if (!test_dac || pd_seen) begin
          mode_next = Release;
          sar_next  = sar;
        end
      end

      Release: tracking = 1'b1;

      // tracking unboosted with the comparator off
      Idle: tracking = 1'b1;

      Enable:
        if (pd_seen) {down, down_from_slot, down_step} = {1'b1, 1'b0, 5'd0};
        else if (count == 5'((fast_taken ? EnableClocksFast : EnableClocks) - 1)) begin
          mode_next  = Convert;
          count_next = '0;
        end

      // The trim code is kept, and a calibration that was cut starts again
      // from its first slot.
      Down:
        if (count == 5'd3) begin
          mode_next  = Off;
          count_next = '0;
          if (!ready) begin
            trim_next = 5'b10000;
            slot_next = 3'd4;
          end
        end

      Off: begin
        count_next = '0;
        if (!pd_seen) begin
          mode_next = Wake;
          fast_next = fast_seen;
        end
      end

      Wake:
        if (pd_seen) {down, down_from_slot, down_step} = {1'b1, 1'b0, 5'd2};
        else if (count == 5'(WakeClocks - 1)) begin
          count_next = '0;
          if (ready) begin
            mode_next = Release;
            sar_next  = 10'b10_0000_0000;
          end else mode_next = Slot;
        end

      default: begin
        mode_next  = Wait;
        count_next = '0;
      end
    endcase

    // a new tracking phase: idle while start is low, stretched after an enable change
    if (tracking) begin
      count_next = '0;
      if (pd_seen) {down, down_from_slot, down_step} = {1'b1, 1'b0, 5'd0};
      else if (!start && !test_dac) mode_next = Idle;
      else if (mode == Idle || fast_seen != fast_taken) begin
        mode_next = Enable;
        fast_next = fast_seen;
      end else mode_next = Convert;
    end

    if (down) begin
      mode_next      = Down;
      count_next     = down_step;
      from_slot_next = down_from_slot;
    end
  end

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      mode     <= Wait;
      count    <= '0;
      slot     <= 3'd4;
      sar      <= '0;
      trim_reg <= 5'b10000;
      weighed  <= 5'b10000;
      dout     <= '0;
      ready    <= 1'b0;
      fresh    <= 1'b0;
      fast_taken <= 1'b0;
      from_slot  <= 1'b0;
      kept     <= ResetControls;
    end else begin
      mode     <= mode_next;
      count    <= count_next;
      slot     <= slot_next;
      sar      <= sar_next;
      trim_reg <= trim_next;
      weighed  <= trim_reg;
      dout     <= dout_next;
      ready    <= ready_next;
      fresh    <= fresh_next;
      fast_taken <= fast_next;
      from_slot  <= from_slot_next;
      kept     <= kept_next;
    end

  // the controls as they stand when power-down begins
  assign kept_next = mode_next == Down && mode != Down ? ctl : kept;

  assign trim = ready ? trim_reg : 5'b00000;

  // analog controls for the half clock after each edge
  function automatic phase_t controls(mode_t m, logic [4:0] k, logic [9:0] code, logic [4:0] t,
                                      logic [4:0] trial, logic [4:0] held, logic first, logic done,
                                      logic low, logic use_fast, logic calibrated, phase_t on_entry,
                                      logic slot_origin);
    phase_t     c;
    logic [4:0] h;
    logic [9:0] plates;
    logic       drive;
    logic       park;
    logic       back;

    h = {k[3:0], low};

    // idle state: plates held at ground, top and lsbtop reset, storing
    c.trk = 1'b0;
    c.bst = 1'b0;
    c.rtop = 1'b1;
    c.rlsb = 1'b1;
    c.oos = 1'b1;
    c.clk_cmp = 1'b0;
    c.pg = 6'b111111;
    c.ng = 6'b111111;
    c.lb = 6'b111111;
    c.tg = {t, 1'b1};
    c.bias_pd = 1'b0;
    c.cmp_en = 1'b1;
    c.cmp_fast = use_fast;
    c.eoc = done;
    drive = 1'b0;
    park = 1'b0;
    back = 1'b0;

    case (m)
      Wait, Slot: begin
        c.tg = {trial, 1'b0};
        c.pg[1] = 1'b0;
        c.ng[1] = 1'b0;
        if (m == Slot) begin
          back = !first && h <= 5'd1;

          // The resets open three clocks before storage ends, so that the
          // chain has settled on their charge when it is stored, at 32 MHz too.
          if (h >= 5'd3) begin
            c.rtop = 1'b0;
            c.rlsb = 1'b0;
          end
          if (h >= 5'd9) c.oos = 1'b0;
          if (h >= 5'd10) begin
            c.pg[1] = 1'b1;
            c.ng[1] = 1'b1;
            c.lb = 6'b000000;
          end
          c.clk_cmp = (h == 5'd11);
        end
      end

      Return: back = 1'b1;

      // After the last decision the DAC is parked at mid-scale with the top
      // switch closed, so that the plates and top step by about vin - vcm
      // when the TGs close. The drivers let go half a clock before tracking.
      // lsbtop is reset only when tracking starts, since the LSB array
      // pulled to ground against its reset drags it and the trim plates
      // below ground.
      Convert: begin
        c.trk = (h <= 5'd8);
        c.bst = (h >= 5'd3 && h <= 5'd8);
        c.rtop = (h <= 5'd7) || (h >= 5'd30);
        c.rlsb = (h <= 5'd7);
        c.oos = c.rtop;
        c.clk_cmp = low && k >= 5'd5 && k <= 5'd14;
        drive = (h >= 5'd10 && h <= 5'd30);
        if (h == 5'd30) park = 1'b1;
      end

      TestEntry: begin
        c.trk = (h == 5'd0 && k == 5'd0);
        c.bst = c.trk;
        drive = (k != 5'd0);
      end

      TestHold: begin
        c.rtop = 1'b0;
        c.rlsb = 1'b0;
        c.oos = 1'b0;
        drive = 1'b1;
      end

      // parked as at the end of a conversion, then floating
      Release: begin
        c.rlsb = 1'b0;
        drive = !low;
        park  = 1'b1;
      end

      // tracking with the boost released, so the bootstrap capacitor is
      // refreshed however long start stays low
      Idle, Enable: begin
        c.trk = 1'b1;
        c.cmp_en = (m == Enable);
      end

      // Each step waits half a clock for the one before. The trim plates stay
      // as weighed until lsbtop is reset, and the comparator goes off last.
      Down: begin
        c = on_entry;
        c.trk = 1'b0;
        c.bst = 1'b0;
        c.clk_cmp = 1'b0;
        c.cmp_fast = use_fast;
        c.eoc = done;
        if (slot_origin) begin
          if (h <= 5'd1) c.lb = low ? 6'b111111 : 6'b011111;
          else begin
            c.rtop = 1'b1;
            c.rlsb = 1'b1;
            c.oos = 1'b1;
            c.lb = 6'b111111;
          end
        end else begin
          c.rtop = 1'b1;
          c.rlsb = 1'b1;
          c.oos = 1'b1;
          c.lb = 6'b111111;
          c.pg = h == 5'd0 ? 6'b111111 : 6'b011111;
          c.ng = h == 5'd0 ? 6'b000000 : 6'b011111;
        end
        if (h >= 5'd4) begin
          c.pg = 6'b111111;
          c.ng = 6'b111111;
          c.lb = 6'b111111;
        end
        if (h >= 5'd5) begin
          c.oos = 1'b0;
          c.tg = 6'b111111;
        end
        if (h >= 5'd6) begin
          c.bias_pd = 1'b1;
          c.cmp_en = 1'b0;
        end
      end

      Off: begin
        c.oos = 1'b0;
        c.tg = 6'b111111;
        c.bias_pd = 1'b1;
        c.cmp_en = 1'b0;
      end

      Wake: c.tg = {t, calibrated};

      default: ;
    endcase

    // The LSB array comes back from a weighing in two steps of half its
    // weight, with lsbtop floating and the trim plates as they were weighed,
    // and only then is lsbtop reset. A grounded trim plate is pulled below
    // ground by lsbtop's fall through its switch, the more so the larger the
    // step.
    if (back) begin
      c.rtop = 1'b0;
      c.rlsb = 1'b0;
      c.tg = {held, 1'b0};
      c.pg[1] = 1'b1;
      c.ng[1] = 1'b1;
      c.lb = low ? 6'b111111 : 6'b011111;
    end

    // l4 keeps its bit in the park and falls as the drivers let go, so that
    // the LSB array returns in two steps while lsbtop floats
    if (park) plates = {5'b10000, code[4], 4'b0000};
    else plates = code;

    if (drive) begin
      c.pg = {~plates[9:5], 1'b1};
      c.ng = {~plates[9:5], 1'b1};
      c.lb = {~plates[4:0], 1'b1};
    end else if (m == Convert || m == TestEntry || m == Release || m == Idle || m == Enable) begin
      c.pg = 6'b111111;
      c.ng = 6'b000000;
    end

    return c;
  endfunction

  // Each control is the XOR of a rising-edge and a falling-edge flop, so it can
  // move on either edge and only one flop toggles at a time, which keeps it
  // free of glitches.
  phase_t want_high, want_low, rise_q, fall_q;

  // A rejected trial bit stays grounded until lsbtop is back at ground and
  // reset, because a trim plate let go with lsbtop high ends up about a volt
  // below ground once lsbtop returns to zero.
  assign want_high = controls(mode_next, count_next, sar_next, trim_next | trim_reg, trim_next | trim_reg,
                              trim_reg, slot_next == 3'd4, fresh, 1'b0, fast_next, ready_next, kept_next,
                              from_slot_next);
  assign want_low  = controls(mode, count, sar, trim_reg, trim_reg, weighed, slot == 3'd4, fresh, 1'b1,
                              fast_taken, ready, kept, from_slot);

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) rise_q <= ResetControls;
    else rise_q <= want_high ^ fall_q;

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) fall_q <= '0;
    else fall_q <= want_low ^ rise_q;

  assign ctl     = rise_q ^ fall_q;
  assign trk     = ctl.trk;
  assign bst     = ctl.bst;
  assign rtop    = ctl.rtop;
  assign rlsb    = ctl.rlsb;
  assign oos     = ctl.oos;
  assign clk_cmp = ctl.clk_cmp;
  assign pg      = ctl.pg;
  assign ng      = ctl.ng;
  assign lb      = ctl.lb;
  assign tg      = ctl.tg;
  assign bias_pd = ctl.bias_pd;
  assign cmp_en  = ctl.cmp_en;
  assign cmp_fast = ctl.cmp_fast;
  assign eoc     = ctl.eoc;

endmodule
