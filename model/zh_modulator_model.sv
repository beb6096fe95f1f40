// Real-number model of the ZAP-HUSH modulator, one update of each integrator a CLK cycle.
// int2 integrates in phi1 (CLK high), the comparator decides when phi1 ends, and int1
// integrates x - d in phi2, so int1 is non-delaying and int2 delaying. Each integrator
// has its own pole and gain from the finite op-amp gain, and its output clips at the swing.

`timescale 1ns / 1ps

module zh_modulator_model #(
    parameter real A1 = 0.5,           // Cs1/Ci1
    parameter real C2 = 0.25,          // Cs2/Ci2
    parameter real B2 = 0.125,         // Cd2/Ci2
    parameter real P1 = 1.0,           // int1 pole (1.0 = ideal)
    parameter real G1 = 1.0,           // int1 gain error factor
    parameter real P2 = 1.0,
    parameter real G2 = 1.0,
    parameter real VREF = 0.4,         // VREFP - VREFN, differential full scale
    parameter real OFFSET = 0.0,       // CDS residue referred to the input, volts
    parameter real NOISE = 0.0,        // input-referred noise per sample, volts rms
    parameter real Y1_CLIP = 0.5,      // differential swing limit of int1, volts
    parameter real Y2_CLIP = 0.5,
    parameter integer SEED = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  real  vin,
    output logic bs,
    output real  y1,
    output real  y2
);

    real d;
    logic running;
    integer seed_state;

    function automatic real clip(input real value, input real limit);
        if (value > limit)
            return limit;
        if (value < -limit)
            return -limit;
        return value;
    endfunction

    // Box-Muller on two 31-bit uniforms from $random, so a seed always
    // gives the same noise sequence
    function automatic real gaussian();
        real u1, u2;
        u1 = (($random(seed_state) & 32'h7fff_ffff) + 1.0) / 2147483649.0;
        u2 = (($random(seed_state) & 32'h7fff_ffff) + 0.5) / 2147483648.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    initial begin
        seed_state = SEED;
        running = 1'b0;
        d = -1.0;
        bs = 1'b0;
        y1 = 0.0;
        y2 = 0.0;
    end

    // phi1: int2 takes y1 and the held decision
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            y2 <= 0.0;
            running <= 1'b0;
        end else begin
            y2 <= clip(P2 * y2 + G2 * (C2 * y1 - B2 * d * VREF), Y2_CLIP);
            running <= 1'b1;
        end
    end

    // End of phi1: decide, then phi2: int1 takes x - d. A phi1 that began
    // under reset decides nothing, so the first decision always sees the
    // first int2 update, as after the synchronised reset of the circuit.
    always @(negedge clk or negedge rst_n) begin
        real noise;
        if (!rst_n || !running) begin
            d = -1.0;
            bs <= 1'b0;
            y1 <= 0.0;
        end else begin
            d = (y2 > 0.0) ? 1.0 : -1.0;
            bs <= (d > 0.0);
            noise = (NOISE > 0.0) ? NOISE * gaussian() : 0.0;
            y1 <= clip(P1 * y1 + G1 * A1 * (vin + OFFSET + noise - d * VREF), Y1_CLIP);
        end
    end

endmodule
