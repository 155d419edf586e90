// fosca_encoder_cosim: fosca_encoder for ngspice's d_cosim (simulation = "ivlng", Icarus).
//
// ngspice hands the instance's digital nodes to the module's ports in port order, the first node of
// each port on its most significant bit. Ports are kept to at most 32 bits: ivlng (ngspice 45) writes
// bit n of a wider vector to bit n mod 32 and never drives the upper bits, so one 34-bit input vector
// does not work (tried: clk landed on bit 1 together with t30). Hence one input list split over two
// input ports of at most 32 bits, and one output vector:
//   d_cosim input list  [clk rst_n scan_en t31 t30 ... t1] -> ctl[2:0], therm[30:0] (t1 = therm[0])
//   d_cosim output list [scan_out code4 code3 code2 code1 code0] <- dout[5:0]
// (benches/cosim_smoke.sp is the worked example.)
`timescale 1ns / 1ps

module fosca_encoder_cosim (
    input  logic [2:0]  ctl,
    input  logic [30:0] therm,
    output logic [5:0]  dout
);
  logic [4:0] code;
  logic       scan_out;

  fosca_encoder u_enc (
      .clk     (ctl[2]),
      .rst_n   (ctl[1]),
      .scan_en (ctl[0]),
      .therm   (therm),
      .code    (code),
      .scan_out(scan_out)
  );

  assign dout = {scan_out, code};
endmodule
