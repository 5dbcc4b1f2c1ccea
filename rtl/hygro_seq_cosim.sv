// d_cosim wrapper of hygro_seq: one input and one output vector, as ngspice's bridge wants them.
`timescale 10ns / 10ns

module hygro_seq_cosim (
  input  logic [3:0]  i,             // {clk, rst_n, pd_rst_n, q}
  output logic [19:0] o              // {clk_alive, err, rdy, sel[1:0], ph[2:0], cap_sel[2:0], drv_up, drv_dn,
                                     //  cvc_rst, sample1, sample2, pump1, pump2, pump_pol, int_rst}
);

  hygro_seq sequencer (
    .clk      (i[3]),
    .rst_n    (i[2]),
    .pd_rst_n (i[1]),
    .q        (i[0]),
    .int_rst  (o[0]),
    .pump_pol (o[1]),
    .pump2    (o[2]),
    .pump1    (o[3]),
    .sample2  (o[4]),
    .sample1  (o[5]),
    .cvc_rst  (o[6]),
    .drv_dn   (o[7]),
    .drv_up   (o[8]),
    .cap_sel  (o[11:9]),
    .ph       (o[14:12]),
    .sel      (o[16:15]),
    .rdy      (o[17]),
    .err      (o[18]),
    .clk_alive(o[19])
  );

endmodule
