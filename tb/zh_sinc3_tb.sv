// Self-checking testbench of zh_sinc3 on the bitstream of the real-number model

`timescale 1ns / 1ps

module zh_sinc3_tb;

    localparam real PERIOD = 1.0e9 / 256.0e3;
    localparam int RATIO = 128;
    localparam int TAPS = 3 * RATIO - 2;
    localparam int WORDS = 400;
    localparam int RESET_CYCLES = 40;

    // The forced stretch starts off the word grid so that the words at its
    // edges mix model bits with forced ones.
    localparam int FORCE_START = 100 * RATIO + 37;
    localparam int FORCE_LENGTH = 640;

    localparam real AMPLITUDE = 0.25;
    localparam real FREQUENCY = 45.0;

    // Word m holds the samples up to 128 m + NEWEST, counted from the first
    // rising edge after reset, because the three registered integrators hold
    // back the last three samples.
    localparam int NEWEST = RATIO - 4;

    localparam longint FULL_SCALE = 64'sd1 << 21;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real vin = 0.0;
    logic model_bs;
    real y1, y2;
    logic bs;
    logic [21:0] data;
    logic valid;

    zh_modulator_model model (
        .clk(clk), .rst_n(rst_n), .vin(vin), .bs(model_bs), .y1(y1), .y2(y2)
    );

    zh_sinc3 dut (.clk(clk), .rst_n(rst_n), .bs(bs), .data(data), .valid(valid));

    always #(PERIOD / 2.0) clk = ~clk;

    // bitstream source
    int cycle = 0;
    logic forcing = 1'b0;
    logic forced_bit = 1'b0;

    always @(negedge clk) begin
        if (rst_n) begin
            forcing <= cycle >= FORCE_START && cycle < FORCE_START + 2 * FORCE_LENGTH;
            forced_bit <= cycle < FORCE_START + FORCE_LENGTH;
        end
    end

    assign bs = forcing ? forced_bit : model_bs;

    always @(posedge clk) begin
        vin <= AMPLITUDE * $sin(2.0 * 3.14159265358979 * FREQUENCY * $realtime * 1.0e-9);
        if (rst_n)
            cycle <= cycle + 1;
    end

    // reference kernel
    longint kernel[TAPS];

    initial begin
        longint box2[2 * RATIO - 1];
        foreach (box2[k]) box2[k] = 0;
        foreach (kernel[k]) kernel[k] = 0;
        for (int i = 0; i < RATIO; i++)
            for (int j = 0; j < RATIO; j++)
                box2[i + j] += 1;
        for (int i = 0; i < 2 * RATIO - 1; i++)
            for (int j = 0; j < RATIO; j++)
                kernel[i + j] += box2[i];
    end

    // reference words
    int samples[$];
    longint expected[$];

    always @(posedge clk) begin
        if (rst_n) begin
            samples.push_back(bs === 1'b1 ? 1 : (bs === 1'b0 ? -1 : 0));
            if (samples.size() % RATIO == NEWEST + 1) begin
                longint sum;
                sum = 0;
                for (int k = 0; k < TAPS; k++)
                    if (samples.size() - 1 - k >= 0)
                        sum += kernel[k] * samples[samples.size() - 1 - k];
                expected.push_back(sum > FULL_SCALE - 1 ? FULL_SCALE - 1 : sum);
            end
        end
    end

    // comparison
    int failures = 0;
    int compared = 0;
    int saturated = 0;
    int negative_full_scale = 0;
    int since_valid = -1;

    always @(negedge clk) begin
        if (rst_n) begin
            if (valid !== 1'b0 && valid !== 1'b1) begin
                failures++;
                $display("cycle %0d: valid is %b", cycle, valid);
            end

            if (since_valid >= 0)
                since_valid++;

            if (valid === 1'b1) begin
                if (since_valid >= 0 && since_valid != RATIO) begin
                    failures++;
                    $display("cycle %0d: word %0d cycles after the last one", cycle, since_valid);
                end
                since_valid = 0;

                if (expected.size() == 0) begin
                    failures++;
                    $display("cycle %0d: word with no reference", cycle);
                end else begin
                    longint want, got;
                    want = expected.pop_front();
                    got = longint'($signed(data));
                    compared++;
                    if ($isunknown(data) || got != want) begin
                        failures++;
                        $display("word %0d: data %0d, expected %0d", compared - 1, got, want);
                    end
                    if (want == FULL_SCALE - 1) saturated++;
                    if (want == -FULL_SCALE) negative_full_scale++;
                end
            end
        end
    end

    // run
    initial begin
        repeat (RESET_CYCLES) @(posedge clk);
        #(PERIOD / 4.0) rst_n = 1'b1;

        while (compared < WORDS && cycle < (WORDS + 2) * RATIO)
            @(posedge clk);
        repeat (2 * RATIO) @(posedge clk);

        if (compared < WORDS) begin
            failures++;
            $display("only %0d of %0d words appeared", compared, WORDS);
        end

        // The stretch must have reached both ends of the range.
        if (saturated == 0 || negative_full_scale == 0) begin
            failures++;
            $display("forced stretch gave %0d saturated and %0d negative full-scale words",
                     saturated, negative_full_scale);
        end
        if (expected.size() > 1) begin
            failures++;
            $display("%0d reference words never appeared", expected.size());
        end

        $display("full-scale words: %0d saturated, %0d at -2^21", saturated, negative_full_scale);
        $display("failures = %0d", failures);
        $display("compared = %0d", compared);
        $finish;
    end

endmodule
