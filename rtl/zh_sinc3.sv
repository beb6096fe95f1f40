// Sinc3 decimator by 128 for the modulator bitstream. Three integrators sum the
// bits as +1 and -1 at the clock rate, and every 128th cycle three combs
// difference the last one and load data with a one-cycle valid. All arithmetic is
// 23 bits wide and wraps, which is exact because every result lies within
// +-2^21, and the one word outside the 22-bit range (+2^21, from a run of ones)
// saturates to 2^21 - 1. rst_n clears every register asynchronously and must be
// released away from the rising clk edge.

`timescale 1ns / 1ps

module zh_sinc3 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bs,
    output logic [21:0] data,
    output logic        valid
);

    localparam int WIDTH = 23;

    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic signed [WIDTH-1:0] comb_delay1, comb_delay2, comb_delay3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic [6:0] phase;

    // integrators
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + (bs ? 23'sd1 : -23'sd1);
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end
    end

    // decimation phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            phase <= '0;
        else
            phase <= phase + 7'd1;
    end

    // combs
    assign comb1 = integrator3 - comb_delay1;
    assign comb2 = comb1 - comb_delay2;
    assign comb3 = comb2 - comb_delay3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comb_delay1 <= '0;
            comb_delay2 <= '0;
            comb_delay3 <= '0;
            data <= '0;
            valid <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (phase == 7'd127) begin
                comb_delay1 <= integrator3;
                comb_delay2 <= comb1;
                comb_delay3 <= comb2;
                valid <= 1'b1;

                // +2^21 is the only value with bits 22:21 = 01
                if (comb3[WIDTH-1:WIDTH-2] == 2'b01)
                    data <= {1'b0, {21{1'b1}}};
                else
                    data <= comb3[21:0];
            end
        end
    end

endmodule
