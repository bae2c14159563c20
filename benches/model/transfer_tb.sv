// Writes the Stavra model's settled VREF for every code, temperature and supply at one corner's fit.

`timescale 1ns / 1ps

module stavra_transfer_tb #(
  parameter real VX_27        = 0.84532,
  parameter real VX_SLOPE     = -10.45e-6,
  parameter real VX_CURVATURE = 0.714e-6,
  parameter real VX_SUPPLY    = 1.07e-3,
  parameter real VDD_FIT      = 1.8,
  parameter real OFFSET_27    = -0.2e-6,
  parameter real OFFSET_SLOPE = -0.358e-6
);

  real        vref;
  real        supplies [3] = '{1.6, 1.8, 2.0};
  int         temperatures [23] = '{-20, -15, -10, -5, 0, 5, 10, 15, 20, 25, 27, 30, 35, 40, 45, 50, 55, 60,
                                    65, 70, 75, 80, 85};

  stavra_model #(
    .VX_27(VX_27), .VX_SLOPE(VX_SLOPE), .VX_CURVATURE(VX_CURVATURE), .VX_SUPPLY(VX_SUPPLY),
    .VDD_FIT(VDD_FIT), .OFFSET_27(OFFSET_27), .OFFSET_SLOPE(OFFSET_SLOPE)
  ) model (.vdd(1.8), .temp(27.0), .en(1'b1), .iload(0.0), .code(5'd0), .half(1'b0), .vref(vref));

  initial begin
    foreach (supplies[supply])
      foreach (temperatures[temperature])
        for (int code = 0; code < 32; code++)
          $display("transfer = %.2f %0d %0d %.9f", supplies[supply], temperatures[temperature], code,
                   model.settled(code, 1'b0, temperatures[temperature], supplies[supply]));
    $finish;
  end

endmodule
