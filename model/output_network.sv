// ============================================================================
// output_network.sv  back-termination, coil and pads to the pad voltage
// ============================================================================
// The response is the pad voltage for each step of driver current, taken
// from an ac run of the transistor driver with the channel and far end in
// place, so the channel's input impedance is part of it.

module output_network #(
    parameter int SIZE = 4096
) (
    input  logic tick,
    input  real  current,
    output real  pad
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
        if (!$value$plusargs("output_network=%s", path))
            $fatal(1, "output_network: no +output_network= response file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "output_network: cannot open %s", path);
        if ($fscanf(file, "%d %d", delay, length) != 2 || length < 1 || delay < 0 || delay + length > SIZE)
            $fatal(1, "output_network: bad response header in %s", path);
        for (int k = 0; k < length; k++)
            if ($fscanf(file, "%f", taps[k]) != 1)
                $fatal(1, "output_network: response %s ends at tap %0d", path, k);
        $fclose(file);
        for (int k = 0; k < 2 * SIZE; k++)
            history[k] = 0.0;
    end

    always @(posedge tick) begin
        history[head]        = current;
        history[head + SIZE] = current;
        sum = 0.0;
        for (int k = 0; k < length; k++)
            sum += taps[k] * history[head + SIZE - delay - k];
        head = (head + 1) & (SIZE - 1);
        pad <= sum;
    end

endmodule
