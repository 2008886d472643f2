// ============================================================================
// lane_model.sv  real-number lane from lines to far end
// ============================================================================

`timescale 1ps / 1fs

module lane_model;

    localparam int MAX_SYMBOLS  = 20000;
    localparam int MAX_MAPS     = 8192;

    // ------------------------------------------------------------------------
    // Fitted parameters
    // ------------------------------------------------------------------------

    int  final_mux_delay_steps;
    real final_mux_swing;
    real final_mux_pole_step;
    real predriver_amplitude;
    real predriver_knee;
    real predriver_pole_step;
    real msb_current;
    real lsb_current;
    real slice_knee;
    real slice_pole_step;
    real compression;
    real vtt;

    task automatic read_parameter(input int file, input string expected, output real value);
        string name;
        if ($fscanf(file, "%s %f", name, value) != 2 || name != expected)
            $fatal(1, "lane_model: parameter %s missing or out of order", expected);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus, tap map and lane
    // ------------------------------------------------------------------------

    logic         tick = 1'b0;
    logic         symbol_strobe = 1'b0;
    logic         msb_in = 1'b0;
    logic         lsb_in = 1'b0;
    logic [127:0] enable = '0;

    logic msb_bit, lsb_bit;
    logic pre_msb_bit, main_msb_bit, post_msb_bit, post2_msb_bit;
    logic pre_lsb_bit, main_lsb_bit, post_lsb_bit, post2_lsb_bit;
    real  pre_msb, main_msb, post_msb, post2_msb, pre_lsb, main_lsb, post_lsb, post2_lsb;
    real  current, pad, far, far_p, far_n;

    ecl_front front (
        .tick(tick), .symbol_strobe(symbol_strobe), .msb_in(msb_in), .lsb_in(lsb_in),
        .msb_out(msb_bit), .lsb_out(lsb_bit));

    tap_chain msb_chain (
        .tick(tick), .symbol_strobe(symbol_strobe), .data(msb_bit),
        .pre(pre_msb_bit), .main(main_msb_bit), .post(post_msb_bit), .post2(post2_msb_bit));

    tap_chain lsb_chain (
        .tick(tick), .symbol_strobe(symbol_strobe), .data(lsb_bit),
        .pre(pre_lsb_bit), .main(main_lsb_bit), .post(post_lsb_bit), .post2(post2_lsb_bit));

    final_mux final_pre_msb (.tick(tick), .data(pre_msb_bit), .delay_steps(final_mux_delay_steps),
        .swing(final_mux_swing), .pole_step(final_mux_pole_step), .out(pre_msb));
    final_mux final_main_msb (.tick(tick), .data(main_msb_bit), .delay_steps(final_mux_delay_steps),
        .swing(final_mux_swing), .pole_step(final_mux_pole_step), .out(main_msb));
    final_mux final_post_msb (.tick(tick), .data(post_msb_bit), .delay_steps(final_mux_delay_steps),
        .swing(final_mux_swing), .pole_step(final_mux_pole_step), .out(post_msb));
    final_mux final_post2_msb (.tick(tick), .data(post2_msb_bit), .delay_steps(final_mux_delay_steps),
        .swing(final_mux_swing), .pole_step(final_mux_pole_step), .out(post2_msb));
    final_mux final_pre_lsb (.tick(tick), .data(pre_lsb_bit), .delay_steps(final_mux_delay_steps),
        .swing(final_mux_swing), .pole_step(final_mux_pole_step), .out(pre_lsb));
    final_mux final_main_lsb (.tick(tick), .data(main_lsb_bit), .delay_steps(final_mux_delay_steps),
        .swing(final_mux_swing), .pole_step(final_mux_pole_step), .out(main_lsb));
    final_mux final_post_lsb (.tick(tick), .data(post_lsb_bit), .delay_steps(final_mux_delay_steps),
        .swing(final_mux_swing), .pole_step(final_mux_pole_step), .out(post_lsb));
    final_mux final_post2_lsb (.tick(tick), .data(post2_lsb_bit), .delay_steps(final_mux_delay_steps),
        .swing(final_mux_swing), .pole_step(final_mux_pole_step), .out(post2_lsb));

    driver slices (
        .tick(tick),
        .pre_msb(pre_msb), .main_msb(main_msb), .post_msb(post_msb), .post2_msb(post2_msb),
        .pre_lsb(pre_lsb), .main_lsb(main_lsb), .post_lsb(post_lsb), .post2_lsb(post2_lsb),
        .enable(enable),
        .predriver_amplitude(predriver_amplitude), .predriver_knee(predriver_knee),
        .predriver_pole_step(predriver_pole_step),
        .msb_current(msb_current), .lsb_current(lsb_current),
        .slice_knee(slice_knee), .slice_pole_step(slice_pole_step),
        .compression(compression), .current(current));

    output_network network (.tick(tick), .current(current), .pad(pad));

    channel line (.tick(tick), .pad(pad), .far(far));

    far_end termination (.vtt(vtt), .far(far), .far_p(far_p), .far_n(far_n));

    // ------------------------------------------------------------------------
    // Run every map over the same symbols
    // ------------------------------------------------------------------------

    logic msb_list [0:MAX_SYMBOLS-1];
    logic lsb_list [0:MAX_SYMBOLS-1];
    int   map_pre [0:MAX_MAPS-1];
    int   map_main [0:MAX_MAPS-1];
    int   map_post [0:MAX_MAPS-1];
    int   map_post2 [0:MAX_MAPS-1];

    // slices in tap order, each with the one enable 2 tap + sign
    task automatic set_map(input int m);
        int counts [0:3];
        int count;
        int s;
        counts = '{map_pre[m], map_main[m], map_post[m], map_post2[m]};
        s = 0;
        enable = '0;
        for (int t = 0; t < 4; t++) begin
            count = counts[t] < 0 ? -counts[t] : counts[t];
            for (int k = 0; k < count; k++) begin
                if (s < 16)
                    enable[8*s + 2*t + (counts[t] < 0 ? 1 : 0)] = 1'b1;
                s = s + 1;
            end
        end
        if (s != 16 || counts[1] < 1)
            $fatal(1, "lane_model: map %0d %0d %0d %0d does not make 16 slices",
                   counts[0], counts[1], counts[2], counts[3]);
    endtask

    initial begin
        string path;
        int    file, record, symbols, maps, settle, tail, steps, msb_value, lsb_value, index;
        real   delay_value;

        // parameters
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "lane_model: no +parameters= file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "lane_model: cannot open %s", path);
        read_parameter(file, "final_mux_delay_steps", delay_value);
        final_mux_delay_steps = int'(delay_value);
        read_parameter(file, "final_mux_swing", final_mux_swing);
        read_parameter(file, "final_mux_pole_step", final_mux_pole_step);
        read_parameter(file, "predriver_amplitude", predriver_amplitude);
        read_parameter(file, "predriver_knee", predriver_knee);
        read_parameter(file, "predriver_pole_step", predriver_pole_step);
        read_parameter(file, "msb_current", msb_current);
        read_parameter(file, "lsb_current", lsb_current);
        read_parameter(file, "slice_knee", slice_knee);
        read_parameter(file, "slice_pole_step", slice_pole_step);
        read_parameter(file, "compression", compression);
        read_parameter(file, "vtt", vtt);
        $fclose(file);

        // symbols
        if (!$value$plusargs("symbols=%s", path))
            $fatal(1, "lane_model: no +symbols= file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "lane_model: cannot open %s", path);
        symbols = 0;
        while ($fscanf(file, "%d %d", msb_value, lsb_value) == 2) begin
            if (symbols == MAX_SYMBOLS || msb_value < 0 || msb_value > 1 || lsb_value < 0 || lsb_value > 1)
                $fatal(1, "lane_model: bad symbol %0d in %s", symbols, path);
            msb_list[symbols] = msb_value[0];
            lsb_list[symbols] = lsb_value[0];
            symbols++;
        end
        if (!$feof(file) || symbols == 0)
            $fatal(1, "lane_model: unread line after symbol %0d in %s", symbols, path);
        $fclose(file);

        // maps
        if (!$value$plusargs("maps=%s", path))
            $fatal(1, "lane_model: no +maps= file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "lane_model: cannot open %s", path);
        maps = 0;
        while (maps < MAX_MAPS && $fscanf(file, "%d %d %d %d", map_pre[maps], map_main[maps],
                                          map_post[maps], map_post2[maps]) == 4)
            maps++;
        if (!$feof(file) || maps == 0)
            $fatal(1, "lane_model: unread line after map %0d in %s", maps, path);
        $fclose(file);

        if (!$value$plusargs("steps=%d", steps) || steps < 4)
            $fatal(1, "lane_model: no +steps= of at least 4 a UI");
        if (!$value$plusargs("settle=%d", settle)) settle = 40;
        if (!$value$plusargs("tail=%d", tail)) tail = 40;
        if (!$value$plusargs("record=%s", path))
            $fatal(1, "lane_model: no +record= file");
        record = $fopen(path, "w");
        if (record == 0)
            $fatal(1, "lane_model: cannot write %s", path);

        for (int m = 0; m < maps; m++) begin
            set_map(m);
            $fwrite(record, "map %0d %0d %0d %0d\n", map_pre[m], map_main[m], map_post[m], map_post2[m]);
            for (int n = -settle; n < symbols + tail; n++) begin
                index  = n < 0 ? 0 : (n >= symbols ? symbols - 1 : n);
                msb_in = msb_list[index];
                lsb_in = lsb_list[index];
                for (int step = 0; step < steps; step++) begin
                    symbol_strobe = step == 0;
                    #1 tick = 1'b1;
                    #1 tick = 1'b0;
                    if (n >= 0)
                        $fwrite(record, "%.6e\n", far_p - far_n);
                end
            end
        end
        $fwrite(record, "end\n");
        $fclose(record);
        $finish;
    end

endmodule
