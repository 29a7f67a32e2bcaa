`timescale 1ns / 1ps

module oscillator (
    input  logic [4:0] code,
    input  logic [1:0] corner,
    input  logic [1:0] mode,
    output logic       presc
);

    localparam logic [1:0] RUN = 2'd0;
    localparam logic [1:0] HELD_LOW = 2'd1;
    localparam logic [1:0] HELD_HIGH = 2'd2;
    localparam logic [1:0] THIRD = 2'd3;

    real tt_mhz [0:31];
    real ss_cold_mhz [0:31];
    real ff_hot_mhz [0:31];

    initial begin
        `include "search_tables.svh"
    end

    integer seed = 1;
    real half_ns;

    function automatic real frequency_mhz(input logic [1:0] which, input logic [4:0] index);
        case (which)
            2'd0: return tt_mhz[index];
            2'd1: return ss_cold_mhz[index];
            default: return ff_hot_mhz[index];
        endcase
    endfunction

    // The first edge is offset by a non-harmonic delay and each half period
    // gets up to 2 ps of jitter, so presc drifts through every phase of clk.
    initial begin
        presc = 1'b0;
        #1.234;
        forever
            if (mode == HELD_LOW || mode == HELD_HIGH) begin
                presc = mode == HELD_HIGH;
                @(mode);
            end else if ($isunknown(code))
                @(code);
            else begin
                half_ns = 8.0e3 / (frequency_mhz(corner, code) * (mode == THIRD ? 3.0 : 1.0));
                #(half_ns + 1.0e-4 * $dist_uniform(seed, -20, 20)) presc = ~presc;
            end
    end

endmodule
