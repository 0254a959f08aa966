// Vector-port wrapper of tia_seq for the d_cosim device in ngspice.
// The 100 ps precision is the tick of the ngspice shim: a rejected SPICE step that backs up
// by more than one tick behind Icarus is reported as a time reversal, which voids the run.
`timescale 1ns / 100ps

module tia_seq_cosim (
  input  logic [6:0] din,   // {clk, rst_n, pd, cnt[3:0]}
  output logic [3:0] dout   // {bias_en, stage_en, fast, ready}
);

  tia_seq sequencer (
    .clk      (din[6]),
    .rst_n    (din[5]),
    .pd       (din[4]),
    .cnt      (din[3:0]),
    .bias_en  (dout[3]),
    .stage_en (dout[2]),
    .fast     (dout[1]),
    .ready    (dout[0])
  );

endmodule
