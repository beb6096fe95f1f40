// Reset test of zh_sinc3: unknown inputs before reset, no unknown output after it

`timescale 1ns / 1ps

module zh_sinc3_reset_tb;

    localparam real PERIOD = 1.0e9 / 256.0e3;
    localparam int CYCLES = 640;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic bs = 1'bx;
    logic [21:0] data;
    logic valid;

    zh_sinc3 dut (.clk(clk), .rst_n(rst_n), .bs(bs), .data(data), .valid(valid));

    int unknown_outputs = 0;
    int checked_cycles = 0;
    logic [15:0] lfsr = 16'hace1;

    initial begin
        #(5.0 * PERIOD);

        // reset with clk and bs still unknown
        rst_n = 1'b0;
        #(2.0 * PERIOD);

        clk = 1'b0;
        repeat (8) begin
            #(PERIOD / 2.0) clk = 1'b1;
            #(PERIOD / 2.0) clk = 1'b0;
        end

        // defined bitstream from here on, reset released between edges
        bs = 1'b0;
        #(PERIOD / 4.0) rst_n = 1'b1;
        #(PERIOD / 4.0);

        repeat (CYCLES) begin
            #(PERIOD / 2.0) clk = 1'b1;
            #(PERIOD / 4.0) begin
                lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
                bs = lfsr[0];
            end
            #(PERIOD / 4.0) clk = 1'b0;

            for (int i = 0; i < $bits(data); i++)
                if (data[i] !== 1'b0 && data[i] !== 1'b1)
                    unknown_outputs++;
            if (valid !== 1'b0 && valid !== 1'b1)
                unknown_outputs++;
            checked_cycles++;
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checked_cycles = %0d", checked_cycles);
        $finish;
    end

endmodule
