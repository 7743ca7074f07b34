//------------------------------------------------------------------
// clesta_search_cosim.sv  vector ports for the d_cosim bridge
//------------------------------------------------------------------
// vlnggen reorders scalar ports, so the bridge sees one vector each way.
module clesta_search_cosim (
  input  logic [3:0] din,
  output logic [4:0] dout
);

  clesta_search search (
    .clk      (din[3]),
    .rst_n    (din[2]),
    .above_hi (din[1]),
    .above_lo (din[0]),
    .code     (dout[3:0]),
    .alarm    (dout[4])
  );

endmodule
