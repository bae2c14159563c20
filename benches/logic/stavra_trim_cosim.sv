// Scalar-port wrapper of stavra_trim for ngspice d_cosim, whose Icarus shim maps ports in declaration order.
`timescale 1ns/1ps
module stavra_trim_cosim (
  input  logic clk, rst_n, test, trim4, trim3, trim2, trim1, trim0, comp, en,
  output logic code4, code3, code2, code1, code0, half, comp_en, sdo, done
);
  stavra_trim trim_logic (
    .clk, .rst_n, .test, .trim({trim4, trim3, trim2, trim1, trim0}), .comp, .en,
    .code({code4, code3, code2, code1, code0}), .half, .comp_en, .sdo, .done
  );
endmodule
