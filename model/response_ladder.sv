// ============================================================================
// response_ladder.sv  sampled response from a file, convolved each step
// ============================================================================
// The file named by +NAME= holds the delay in steps and the tap count, then
// the taps. The output is the sum of the taps against the input history.

module response_ladder #(
    parameter int    SIZE = 4096,
    parameter string NAME = "response"
) (
    input  logic tick,
    input  real  sample,
    output real  result
);

    real taps [0:SIZE-1];
    real history [0:2*SIZE-1];
    int  length;
    int  delay;
    int  head = 0;
    real sum;

    initial begin
        string path;
        int    file;
        if (!$value$plusargs({NAME, "=%s"}, path))
            $fatal(1, "%s: no +%s= response file", NAME, NAME);
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s: cannot open %s", NAME, path);
        if ($fscanf(file, "%d %d", delay, length) != 2 || length < 1 || delay < 0 || delay + length > SIZE)
            $fatal(1, "%s: bad response header in %s", NAME, path);
        for (int k = 0; k < length; k++)
            if ($fscanf(file, "%f", taps[k]) != 1)
                $fatal(1, "%s: response %s ends at tap %0d", NAME, path, k);
        $fclose(file);
        for (int k = 0; k < 2 * SIZE; k++)
            history[k] = 0.0;
    end

    // history is written twice, so the window never wraps
    always @(posedge tick) begin
        history[head]        = sample;
        history[head + SIZE] = sample;
        sum = 0.0;
        for (int k = 0; k < length; k++)
            sum += taps[k] * history[head + SIZE - delay - k];
        head = (head + 1) & (SIZE - 1);
        result <= sum;
    end

endmodule
