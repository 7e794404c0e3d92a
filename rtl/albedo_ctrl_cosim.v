module albedo_ctrl_cosim (
    input  wire [14:0] in_bits,
    output wire [46:0] out_bits
);

  albedo_ctrl ctrl (
      .clk      (in_bits[0]),
      .rst_n    (in_bits[1]),
      .start    (in_bits[2]),
      .test_dac (in_bits[3]),
      .test_code(in_bits[13:4]),
      .dcmp     (in_bits[14]),
      .trk      (out_bits[0]),
      .bst      (out_bits[1]),
      .rtop     (out_bits[2]),
      .rlsb     (out_bits[3]),
      .oos      (out_bits[4]),
      .clk_cmp  (out_bits[5]),
      .pg       (out_bits[11:6]),
      .ng       (out_bits[17:12]),
      .lb       (out_bits[23:18]),
      .tg       (out_bits[29:24]),
      .dout     (out_bits[39:30]),
      .eoc      (out_bits[40]),
      .ready    (out_bits[41]),
      .trim     (out_bits[46:42])
  );

endmodule
