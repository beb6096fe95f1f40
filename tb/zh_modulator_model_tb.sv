// Drives zh_modulator_model from reset and logs every counted decision
`timescale 1ns / 1ps

module zh_modulator_model_tb #(
    parameter real A1 = 0.5,
    parameter real C2 = 0.25,
    parameter real B2 = 0.125,
    parameter real P1 = 1.0,
    parameter real G1 = 1.0,
    parameter real P2 = 1.0,
    parameter real G2 = 1.0,
    parameter real VREF = 0.4,
    parameter real OFFSET = 0.0,
    parameter real NOISE = 0.0,
    parameter real Y1_CLIP = 0.5,
    parameter real Y2_CLIP = 0.5,
    parameter integer SEED = 1,
    parameter integer RESET_CYCLES = 32,
    parameter integer CYCLES = 256,
    parameter real DC = 0.0,
    parameter real AMPLITUDE = 0.0,
    parameter real FREQUENCY = 0.0
);

    localparam real PERIOD = 3906.25;
    localparam real FS = 256.0e3;
    localparam real PI = 3.14159265358979;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real vin = DC;
    logic bs;
    real y1, y2;
    integer log_file;
    string log_name;
    integer counted = 0;

    zh_modulator_model #(
        .A1(A1), .C2(C2), .B2(B2), .P1(P1), .G1(G1), .P2(P2), .G2(G2),
        .VREF(VREF), .OFFSET(OFFSET), .NOISE(NOISE),
        .Y1_CLIP(Y1_CLIP), .Y2_CLIP(Y2_CLIP), .SEED(SEED)
    ) dut (
        .clk(clk), .rst_n(rst_n), .vin(vin), .bs(bs), .y1(y1), .y2(y2)
    );

    always #(PERIOD / 2) clk = ~clk;

    // RSTN rises a quarter cycle after a rising edge, in mid phi1
    initial begin
        if (!$value$plusargs("log=%s", log_name)) begin
            $display("error: no +log=FILE given");
            $fatal(1);
        end
        log_file = $fopen(log_name, "w");
        if (log_file == 0) begin
            $display("error: cannot write %0s", log_name);
            $fatal(1);
        end
        #(RESET_CYCLES * PERIOD + PERIOD / 4) rst_n = 1'b1;
    end

    // The input is set in mid phi2 and sampled when phi1 ends
    always @(posedge clk) begin
        if (rst_n)
            vin <= DC + AMPLITUDE * $sin(2.0 * PI * FREQUENCY * counted / FS);
    end

    // bs settles just after the falling edge, so read it a quarter cycle later
    always @(negedge clk) begin
        if (rst_n && dut.running) begin
            #(PERIOD / 4);
            $fdisplay(log_file, "%0d %.9e %.9e", bs, y1, y2);
            counted = counted + 1;
            if (counted == CYCLES) begin
                $fclose(log_file);
                $finish;
            end
        end
    end

endmodule
