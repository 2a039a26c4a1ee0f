// d_cosim ports: din = {cmp, rst_n, clk}, dout = {done, hyst, cal, az, code[4:0]}, MSB first in the netlist.

module pzcal_cosim (
    input  logic [2:0] din,
    output logic [8:0] dout
);

  pzcal core (
      .clk  (din[0]),
      .rst_n(din[1]),
      .cmp  (din[2]),
      .code (dout[4:0]),
      .az   (dout[5]),
      .cal  (dout[6]),
      .hyst (dout[7]),
      .done (dout[8])
  );

endmodule
