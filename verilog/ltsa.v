`default_nettype none
`timescale 1ps / 1fs

module ltsa #(
    parameter real TDEC_PS = 395.3,
    parameter real OFFSET_MV = 0.0,
    parameter real RESOLUTION_MV = 0.1,
    parameter real TLOW_MIN_PS = 5250.0
) (
    input  real bl,
    input  real blb,
    output reg  outp,
    output reg  outn,
    input  wire clk,
    input  wire en
`ifdef USE_POWER_PINS
    ,
    inout  wire vdd,
    inout  wire vss
`endif
);

    real d;
    real fell_at = -1.0e12;
    integer cycle = 0;

    initial begin
        outp = 1'b1;
        outn = 1'b1;
    end

    always @(negedge clk) begin
        cycle = cycle + 1;
        fell_at = $realtime;
        outp <= 1'b1;
        outn <= 1'b1;
    end

    always @(posedge clk) begin : decide
        integer edge_cycle;
        reg decision_p, decision_n;

        cycle = cycle + 1;
        edge_cycle = cycle;
        d = (bl - blb) + OFFSET_MV / 1000.0;

        // a short CLK-low time may leave the previous decision on the outputs
        if ($realtime - fell_at < TLOW_MIN_PS) begin
            outp <= 1'bx;
            outn <= 1'bx;
        end

        if (en !== 1'b1 || $realtime - fell_at < TLOW_MIN_PS
            || (d < RESOLUTION_MV / 1000.0 && d > -RESOLUTION_MV / 1000.0)) begin
            decision_p = 1'bx;
            decision_n = 1'bx;
        end else begin
            decision_p = d > 0.0;
            decision_n = d < 0.0;
        end

        // a CLK fall before the decision time cancels the decision
        #(TDEC_PS);
        if (cycle == edge_cycle) begin
            outp <= decision_p;
            outn <= decision_n;
        end
    end

endmodule

`default_nettype wire
