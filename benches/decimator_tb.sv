`timescale 1ns / 1ps

module decimator_tb;

    localparam int TAPS = 190;
    localparam int RATIO = 64;
    localparam int LATENCY = 3;
    localparam int MAX_BITS = 1 << 18;
    localparam int RESET_CYCLES = 4;
    localparam int SHOWN = 10;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic dout = 1'b0;
    logic signed [19:0] data;
    logic valid;

    sinc3_decimator dut (
        .clk(clk),
        .rst(rst),
        .dout(dout),
        .data(data),
        .valid(valid)
    );

    always #50 clk = ~clk;

    int response[TAPS];
    int boxcar2[2 * RATIO - 1];
    int stream[MAX_BITS];
    int length;
    int failures = 0;
    int checked = 0;

    // SINC3 RESPONSE, THREE BOXCARS CONVOLVED
    task automatic build_response();
        int total;
        for (int n = 0; n < 2 * RATIO - 1; n++) boxcar2[n] = 0;
        for (int a = 0; a < RATIO; a++)
            for (int b = 0; b < RATIO; b++) boxcar2[a + b] += 1;
        for (int n = 0; n < TAPS; n++) response[n] = 0;
        for (int n = 0; n < 2 * RATIO - 1; n++)
            for (int c = 0; c < RATIO; c++) response[n + c] += boxcar2[n];
        total = 0;
        for (int n = 0; n < TAPS; n++) total += response[n];
        if (total != 1 << 18) $fatal(1, "sinc3 response sums to %0d, not 2^18", total);
    endtask

    // BITSTREAM FILE
    // Lines are a lone 0 or 1, blank, or a comment starting with '#'.
    // Anything else stops the bench, so that a bad file is never passed.
    task automatic read_stream(input string path);
        int fd, character, line;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        length = 0;
        line = 1;
        character = $fgetc(fd);
        while (character != -1) begin
            if (character == "#") begin
                while (character != -1 && character != "\n") character = $fgetc(fd);
            end else if (character == "0" || character == "1") begin
                if (length == MAX_BITS) $fatal(1, "%s: more than %0d bits", path, MAX_BITS);
                stream[length] = (character == "1") ? 1 : -1;
                length++;
                character = $fgetc(fd);
                if (character == "\r") character = $fgetc(fd);
                if (character != "\n" && character != -1)
                    $fatal(1, "%s line %0d: not a lone 0 or 1", path, line);
            end else if (character != "\n" && character != "\r") begin
                $fatal(1, "%s line %0d: not a lone 0 or 1", path, line);
            end
            if (character == "\n") line++;
            if (character != -1) character = $fgetc(fd);
        end
        $fclose(fd);
        if (length < TAPS) $fatal(1, "%s: only %0d bits", path, length);
    endtask

    // REFERENCE BY DIRECT CONVOLUTION
    // Bits before reset are 0, which matches the cleared integrators and
    // combs, so the words that follow reset are compared too.
    function automatic int expected(input int last);
        int sum = 0;
        for (int n = 0; n < TAPS; n++)
            if (last - n >= 0) sum += response[n] * stream[last - n];
        return sum;
    endfunction

    // ONE STREAM FROM RESET
    task automatic run_stream(input string path);
        int words = 0;
        int reference;
        logic strobe_due;

        read_stream(path);

        @(negedge clk) rst = 1'b1;
        repeat (RESET_CYCLES) @(negedge clk);
        rst = 1'b0;

        for (int m = 0; m < length; m++) begin
            dout = (stream[m] > 0);
            @(posedge clk);
            #1;
            strobe_due = (m % RATIO == RATIO - 1);
            if (valid !== strobe_due) begin
                failures++;
                if (failures <= SHOWN)
                    $display("%s bit %0d: valid is %b, expected %b", path, m, valid, strobe_due);
            end
            if (strobe_due) begin
                reference = expected(m - LATENCY);
                checked++;
                words++;
                if (data !== reference[19:0]) begin
                    failures++;
                    if (failures <= SHOWN)
                        $display("%s word %0d: got %0d, expected %0d", path, m / RATIO, $signed(data), reference);
                end
            end
            @(negedge clk);
        end

        $display("%s: %0d bits, %0d words", path, length, words);
    endtask

    // CASES FROM +case0=FILE, +case1=FILE, ...
    initial begin
        string path;
        int index;

        build_response();
        index = 0;
        while ($value$plusargs($sformatf("case%0d=%%s", index), path)) begin
            run_stream(path);
            index++;
        end
        if (index == 0) $fatal(1, "no +case0=FILE given");

        $display("failures = %0d", failures);
        $display("checked = %0d", checked);
        $finish;
    end

endmodule
