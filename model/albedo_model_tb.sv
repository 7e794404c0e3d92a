module albedo_model_tb;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b1, test_dac = 1'b0, pd = 1'b0, fast = 1'b0;
  logic [9:0] test_code = '0;
  logic [9:0] dout;
  logic eoc, ready;
  logic [4:0] trim;
  real vin = 0.0, vin_slope = 0.0;

  real period = 62.5;
  real release_ns, residue_start_ns;
  int conversions, recorded;
  int codes_fd;
  string stimulus, codes_path;

  // stimulus: dc (a pwl file of time in ns and volts), ramp or sine
  real pwl_time[$], pwl_value[$];
  real ramp_from, ramp_to, ramp_start_ns;
  real sine_offset, sine_amplitude, sine_hz, sine_phase;

  albedo_adc_model dut (.*);

  function automatic real level(real t_ns, output real slope);
    case (stimulus)
      "ramp": begin
        real span_ns;
        span_ns = conversions * 16.0 * period;
        slope = (ramp_to - ramp_from) / (span_ns * 1e-9);
        if (t_ns < ramp_start_ns) begin
          slope = 0.0;
          return ramp_from;
        end
        return ramp_from + slope * (t_ns - ramp_start_ns) * 1e-9;
      end
      "sine": begin
        real angle;
        angle = 6.283185307179586 * sine_hz * t_ns * 1e-9 + sine_phase;
        slope = sine_amplitude * 6.283185307179586 * sine_hz * $cos(angle);
        return sine_offset + sine_amplitude * $sin(angle);
      end
      default: begin
        int i;
        slope = 0.0;
        if (t_ns <= pwl_time[0]) return pwl_value[0];
        for (i = 1; i < pwl_time.size(); i++)
          if (t_ns < pwl_time[i]) begin
            slope = (pwl_value[i] - pwl_value[i-1]) / ((pwl_time[i] - pwl_time[i-1]) * 1e-9);
            return pwl_value[i-1] + slope * (t_ns - pwl_time[i-1]) * 1e-9;
          end
        return pwl_value[pwl_time.size()-1];
      end
    endcase
  endfunction

  task automatic read_pwl(string path);
    int fd;
    string line;
    real t, v;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb: cannot open %s", path);
    while ($fgets(line, fd) > 0)
      if ($sscanf(line, "%f %f", t, v) == 2) begin
        pwl_time.push_back(t);
        pwl_value.push_back(v);
      end
    $fclose(fd);
    if (pwl_time.size() < 1) $fatal(1, "tb: no points in %s", path);
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus)) stimulus = "dc";
    if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "tb: no +conversions=N");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "tb: no +codes=FILE");
    void'($value$plusargs("period_ns=%f", period));
    release_ns = 1000.0 + 0.3 * period + 0.5;
    case (stimulus)
      "dc": begin
        string path;
        if (!$value$plusargs("pwl=%s", path)) $fatal(1, "tb: no +pwl=FILE");
        read_pwl(path);
      end
      "ramp": begin
        if (!$value$plusargs("from=%f", ramp_from) || !$value$plusargs("to=%f", ramp_to))
          $fatal(1, "tb: ramp needs +from= and +to=");
        if (!$value$plusargs("ramp_start_ns=%f", ramp_start_ns)) ramp_start_ns = 0.0;
      end
      "sine": begin
        if (!$value$plusargs("offset=%f", sine_offset) || !$value$plusargs("amplitude=%f", sine_amplitude)
            || !$value$plusargs("hz=%f", sine_hz))
          $fatal(1, "tb: sine needs +offset=, +amplitude= and +hz=");
        if (!$value$plusargs("phase=%f", sine_phase)) sine_phase = 0.0;
      end
      default: $fatal(1, "tb: unknown stimulus %s", stimulus);
    endcase
    // before calibration: the trim bank held at its reset code, whatever the search finds
    if ($test$plusargs("untrimmed")) force dut.tg[5:1] = 5'b10000;
    codes_fd = $fopen(codes_path, "w");
    if (codes_fd == 0) $fatal(1, "tb: cannot write %s", codes_path);
    recorded = 0;
    if ($value$plusargs("residue_start_ns=%f", residue_start_ns)) fork print_residues(); join_none
  end

  // top against vcm half a clock before each conversion's last decision, bit 0 on trial,
  // at the instants that the dc deck reads
  task automatic print_residues();
    real at_ns;
    for (int number = 1; number <= conversions; number++) begin
      at_ns = residue_start_ns + (number - 1) * 16.0 * period + 10.5 * period - 1.0;
      #(at_ns - $realtime);
      $display("top_residue_v_%0d = %.9e", number, dut.afe.v_top - dut.afe.vcm);
    end
  endtask

  // clock and reset edges at the midpoints of the transistor frame's 1 ns edges;
  // the input is brought up to date on every clock edge before the model reads it
  initial begin
    #0.5;
    forever begin
      clk = 1'b1;
      #(period / 2.0);
      clk = 1'b0;
      #(period / 2.0);
    end
  end

  always @(clk) vin = level($realtime, vin_slope);

  initial begin
    #(release_ns);
    rst_n = 1'b1;
  end

  real ready_ns = -1.0;
  always @(posedge ready) if (ready_ns < 0.0) ready_ns = $realtime;

  always @(posedge eoc)
    if (ready) begin
      $fdisplay(codes_fd, "%0d %0d", recorded, dout);
      recorded += 1;
      if (recorded == conversions) begin
        $fclose(codes_fd);
        $display("cal_time_us = %.6f", (ready_ns - release_ns) / 1000.0);
        $display("trim_code = %0d", trim);
        $display("contentions = %0d", dut.afe.contentions);
        $display("decisions = %0d", dut.afe.decisions);
        $display("enable_errors = %0d", dut.afe.enable_errors);
        $finish;
      end
    end

endmodule
