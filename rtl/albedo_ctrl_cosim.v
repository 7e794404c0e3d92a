module albedo_ctrl_cosim (
    input  wire [16:0] in_bits,
    output wire [29:0] control_bits,
    output wire [19:0] result_bits
);

  // The ngspice Verilator shim tests port bits with a 32-bit shift, so no
  // port may be wider than 31 bits: the outputs are split in two, and the
  // comparator's enables ride above the results.

  albedo_ctrl ctrl (
      .clk      (in_bits[0]),
      .rst_n    (in_bits[1]),
      .start    (in_bits[2]),
      .test_dac (in_bits[3]),
      .test_code(in_bits[13:4]),
      .pd       (in_bits[14]),
      .fast     (in_bits[15]),
      .dcmp     (in_bits[16]),
      .trk      (control_bits[0]),
      .bst      (control_bits[1]),
      .rtop     (control_bits[2]),
      .rlsb     (control_bits[3]),
      .oos      (control_bits[4]),
      .clk_cmp  (control_bits[5]),
      .pg       (control_bits[11:6]),
      .ng       (control_bits[17:12]),
      .lb       (control_bits[23:18]),
      .tg       (control_bits[29:24]),
      .dout     (result_bits[9:0]),
      .eoc      (result_bits[10]),
      .ready    (result_bits[11]),
      .trim     (result_bits[16:12]),
      .bias_pd  (result_bits[17]),
      .cmp_en   (result_bits[18]),
      .cmp_fast (result_bits[19])
  );

endmodule
