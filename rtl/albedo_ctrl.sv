module albedo_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       test_dac,
    input  logic [9:0] test_code,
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
    output logic [9:0] dout,
    output logic       eoc,
    output logic       ready,
    output logic [4:0] trim
);

  // pg, ng: {b9, b8, b7, b6, b5, dummy}
  // lb: {l4, l3, l2, l1, l0, termination}
  // tg: {t4, t3, t2, t1, t0, half step}

  localparam int WaitClocks = 23;

  typedef enum logic [2:0] {
    Wait,
    Slot,
    Return,
    Convert,
    TestEntry,
    TestHold,
    Release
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
    logic       eoc;
  } phase_t;

  // reset synchroniser
  logic [1:0] sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  assign rst_sync_n = sync[1];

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

  always_comb begin
    mode_next  = mode;
    count_next = count + 5'd1;
    slot_next  = slot;
    sar_next   = sar;
    trim_next  = trim_reg;
    dout_next  = dout;
    ready_next = ready;
    fresh_next = 1'b0;

    case (mode)
      Wait:
        if (count == 5'(WaitClocks - 1)) begin
          mode_next  = Slot;
          count_next = '0;
          slot_next  = 3'd4;
        end

      // one trim bit a slot, the trial bit set until the decision
      Slot:
        if (count == 5'd5) begin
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
      end

      // tracking until count 4, then ten bit cycles
      Convert: begin
        if (count == 5'd3) begin
          if (test_dac) begin
            mode_next  = TestEntry;
            count_next = '0;
          end else if (!start) begin
            count_next = count;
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

        if (count == 5'd15) count_next = '0;
      end

      // track once with the code at mid-scale, then follow test_code
      TestEntry: begin
        sar_next = 10'b10_0000_0000;
        if (count == 5'd3) mode_next = TestHold;
      end

      TestHold: begin
        count_next = count;
        sar_next   = test_code;
        if (!test_dac) mode_next = Release;
      end

      Release: begin
        mode_next  = Convert;
        count_next = '0;
      end

      default: begin
        mode_next  = Wait;
        count_next = '0;
      end
    endcase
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
    end

  assign trim = ready ? trim_reg : 5'b00000;

  // analog controls for the half clock after each edge
  function automatic phase_t controls(mode_t m, logic [4:0] k, logic [9:0] code, logic [4:0] t,
                                      logic [4:0] trial, logic [4:0] held, logic first, logic done,
                                      logic low);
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
    end else if (m == Convert || m == TestEntry || m == Release) begin
      c.pg = 6'b111111;
      c.ng = 6'b000000;
    end

    return c;
  endfunction

  // Each control is the XOR of a rising-edge and a falling-edge flop, so it can
  // move on either edge and only one flop toggles at a time, which keeps it
  // free of glitches.
  phase_t want_high, want_low, rise_q, fall_q, ctl;

  // A rejected trial bit stays grounded until lsbtop is back at ground and
  // reset, because a trim plate let go with lsbtop high ends up about a volt
  // below ground once lsbtop returns to zero.
  assign want_high = controls(mode_next, count_next, sar_next, trim_next | trim_reg, trim_next | trim_reg,
                              trim_reg, slot_next == 3'd4, fresh, 1'b0);
  assign want_low  = controls(mode, count, sar, trim_reg, trim_reg, weighed, slot == 3'd4, fresh, 1'b1);

  // same as the wait state: plates at ground except b5, resets on, trim trial 10000
  localparam phase_t ResetControls = {
      1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 6'b111101, 6'b111101, 6'b111111, 6'b100000, 1'b0
  };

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
  assign eoc     = ctl.eoc;

endmodule
