module albedo_adc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       test_dac,
    input  logic [9:0] test_code,
    input  logic       pd,
    input  logic       fast,
    input  real        vin,
    input  real        vin_slope,
    output logic [9:0] dout,
    output logic       eoc,
    output logic       ready,
    output logic [4:0] trim
);

  logic trk, bst, rtop, rlsb, oos, clk_cmp, bias_pd, cmp_en, cmp_fast, dcmp;
  logic [5:0] pg, ng, lb, tg;

  albedo_ctrl ctrl (
      .clk,
      .rst_n,
      .start,
      .test_dac,
      .test_code,
      .pd,
      .fast,
      .dcmp,
      .trk,
      .bst,
      .rtop,
      .rlsb,
      .oos,
      .clk_cmp,
      .pg,
      .ng,
      .lb,
      .tg,
      .bias_pd,
      .cmp_en,
      .cmp_fast,
      .dout,
      .eoc,
      .ready,
      .trim
  );

  albedo_afe_model afe (
      .trk,
      .bst,
      .rtop,
      .rlsb,
      .oos,
      .clk_cmp,
      .pg,
      .ng,
      .lb,
      .tg,
      .bias_pd,
      .cmp_en,
      .cmp_fast,
      .vin,
      .vin_slope,
      .dcmp
  );

endmodule
