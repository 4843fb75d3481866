`timescale 1ns / 1ps

module decimator_reset_tb;

    localparam int RESET_CYCLES = 4;
    localparam int WORDS = 8;
    localparam int SEED = 17;

    logic clk = 1'b0;
    logic rst = 1'bx;
    logic dout = 1'bx;
    logic signed [19:0] data;
    logic valid;
    logic counting = 1'b0;
    int unknown_outputs = 0;
    int samples = 0;

    sinc3_decimator dut (
        .clk(clk),
        .rst(rst),
        .dout(dout),
        .data(data),
        .valid(valid)
    );

    always #50 clk = ~clk;

    // OUTPUT SAMPLES
    // Sampled at every falling edge from the first rising edge with reset
    // high, because a synchronous reset must clear the outputs at that edge.
    always @(posedge clk) if (rst === 1'b1) counting <= 1'b1;

    always @(negedge clk) begin
        if (counting) begin
            samples++;
            // Each signal is tested on its own because Icarus 13 keeps
            // $isunknown of a concatenation at 1 once it has seen an X.
            if ($isunknown(valid) || $isunknown(data)) begin
                unknown_outputs++;
                if (unknown_outputs <= 10)
                    $display("sample %0d: valid %b data %b", samples, valid, data);
            end
        end
    end

    // STIMULUS
    initial begin
        int seed;
        seed = SEED;

        repeat (3) @(negedge clk);
        rst = 1'bz;
        dout = 1'bz;
        repeat (2) @(negedge clk);

        rst = 1'b1;
        dout = 1'bx;
        @(negedge clk) dout = 1'bz;
        repeat (RESET_CYCLES - 2) @(negedge clk);
        dout = 1'bx;
        @(negedge clk);

        rst = 1'b0;
        repeat (64 * WORDS) begin
            dout = $random(seed);
            @(negedge clk);
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
