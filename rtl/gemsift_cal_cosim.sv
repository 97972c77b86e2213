// Calibration logic for ngspice co-simulation

`timescale 1ns / 1ps

module gemsift_cal_cosim (
    input  logic [17:0] inputs,
    output logic [17:0] status,
    output logic [31:0] trim_high,
    output logic [31:0] trim_low
);

    logic        cal;
    logic        ready;
    logic [79:0] trim;

    gemsift_cal logic_core (
        .clk(inputs[0]),
        .rst_n(inputs[1]),
        .dout(inputs[17:2]),
        .cal(cal),
        .ready(ready),
        .trim(trim)
    );

    // keep every port at 32 bits or fewer, since wider ports of the Icarus bridge lose bits
    assign status = {ready, cal, trim[79:64]};
    assign trim_high = trim[63:32];
    assign trim_low = trim[31:0];

endmodule
