// ============================================================================
// driver.sv  switch matrix and 16 slices at the driver node
// ============================================================================
// Slice s takes enable[8s+7:8s], enable k = 2 tap + sign (tap 0 pre, 1 main,
// 2 post, 3 post2, sign 1 for minus), on both its predrivers. The summed
// current is compressed as an odd cubic of its own full-scale fraction, the
// loss of the outer levels at the pad.

module driver (
    input  logic         tick,
    input  real          pre_msb,
    input  real          main_msb,
    input  real          post_msb,
    input  real          post2_msb,
    input  real          pre_lsb,
    input  real          main_lsb,
    input  real          post_lsb,
    input  real          post2_lsb,
    input  logic [127:0] enable,
    input  real          predriver_amplitude,
    input  real          predriver_knee,
    input  real          predriver_pole_step,
    input  real          msb_current,
    input  real          lsb_current,
    input  real          slice_knee,
    input  real          slice_pole_step,
    input  real          compression,
    output real          current
);

    real node [0:16];
    real full_scale;
    real fraction;

    assign node[0] = 0.0;

    for (genvar s = 0; s < 16; s++) begin : slices
        real msb_drive;
        real lsb_drive;

        predriver msb_predriver (
            .tick(tick), .pre(pre_msb), .main(main_msb), .post(post_msb), .post2(post2_msb),
            .enable(enable[8*s +: 8]),
            .amplitude(predriver_amplitude), .knee(predriver_knee),
            .pole_step(predriver_pole_step), .out(msb_drive));

        predriver lsb_predriver (
            .tick(tick), .pre(pre_lsb), .main(main_lsb), .post(post_lsb), .post2(post2_lsb),
            .enable(enable[8*s +: 8]),
            .amplitude(predriver_amplitude), .knee(predriver_knee),
            .pole_step(predriver_pole_step), .out(lsb_drive));

        driver_slice slice (
            .tick(tick), .msb(msb_drive), .lsb(lsb_drive),
            .msb_current(msb_current), .lsb_current(lsb_current),
            .knee(slice_knee), .pole_step(slice_pole_step),
            .current_in(node[s]), .current_out(node[s+1]));
    end

    assign full_scale = 8.0 * (msb_current + lsb_current);
    assign fraction   = node[16] / full_scale;
    assign current    = node[16] * (1.0 - compression * fraction * fraction);

endmodule
