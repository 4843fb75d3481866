// Sinc3 decimator by 64 for the modulator bitstream, in Hogenauer form.

module sinc3_decimator #(
    parameter int WIDTH = 20
) (
    input  logic                    clk,
    input  logic                    rst,
    input  logic                    dout,
    // Two's complement word strobed at edge m, the sum of h[n] * x[m - 3 - n]
    // over the 190 taps of three cascaded 64-tap boxcars. Edges count from the
    // first with rst low, x[j] is the bit taken at edge j (+1 for a 1, -1 for
    // a 0), and x[j] = 0 for j < 0. Full scale is +-2^18 (all ones reads
    // +262144).
    output logic        [WIDTH-1:0] data,
    output logic                    valid
);

    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic [5:0]              phase;
    logic                    tick;

    // INTEGRATORS AT THE MODULATOR RATE
    always_ff @(posedge clk) begin
        if (rst) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= dout ? integrator1 + 1'b1 : integrator1 - 1'b1;
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end
    end

    // DECIMATION COUNTER
    assign tick = (phase == 6'd63);

    always_ff @(posedge clk) begin
        if (rst) phase <= '0;
        else     phase <= phase + 1'b1;
    end

    // COMBS AT FS/64
    // The differences wrap modulo 2^WIDTH, which is exact because every true
    // output lies within +-2^18.
    assign comb1 = integrator3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk) begin
        if (rst) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            data   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= tick;
            if (tick) begin
                delay1 <= integrator3;
                delay2 <= comb1;
                delay3 <= comb2;
                data   <= comb3;
            end
        end
    end

endmodule
