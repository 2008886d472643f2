// ============================================================================
// channel.sv  package and trace from pad to far end
// ============================================================================
// The response is the far-end differential voltage for each step of pad
// voltage, with the far pads and the 50 ohm termination loading the line.
// Its flight time is a whole number of steps ahead of the first tap.

module channel #(
    parameter int SIZE = 4096
) (
    input  logic tick,
    input  real  pad,
    output real  far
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
        if (!$value$plusargs("channel=%s", path))
            $fatal(1, "channel: no +channel= response file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "channel: cannot open %s", path);
        if ($fscanf(file, "%d %d", delay, length) != 2 || length < 1 || delay < 0 || delay + length > SIZE)
            $fatal(1, "channel: bad response header in %s", path);
        for (int k = 0; k < length; k++)
            if ($fscanf(file, "%f", taps[k]) != 1)
                $fatal(1, "channel: response %s ends at tap %0d", path, k);
        $fclose(file);
        for (int k = 0; k < 2 * SIZE; k++)
            history[k] = 0.0;
    end

    always @(posedge tick) begin
        history[head]        = pad;
        history[head + SIZE] = pad;
        sum = 0.0;
        for (int k = 0; k < length; k++)
            sum += taps[k] * history[head + SIZE - delay - k];
        head = (head + 1) & (SIZE - 1);
        far <= sum;
    end

endmodule
