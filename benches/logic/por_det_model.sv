// the macro's DET under a held VDD; at the threshold DET = 1
`timescale 1ns / 1ps
module por_det_model #(
    parameter int VRISE0_UV = 1_370_000,  // code 0
    parameter int STEP_UV   = 14_000,     // one code
    parameter int HYST_UV   = 100_000     // seven codes: a kept decision would outlast a trial
) (
    input  int         vdd_uv,
    input  logic [3:0] trim,
    input  logic       rearm,
    input  int         settle_ns,       // REARM fall to DET valid
    input  int         slow_settle_ns,  // the same, at small overdrive
    input  int         slow_band_uv,    // overdrive below which the comparator is slow
    output logic       det
);
    int   trial;
    logic settled = 1'b0;
    logic above = 1'b0;

    function automatic int vrise_uv(input logic [3:0] code);
        return VRISE0_UV + STEP_UV * int'(code);
    endfunction

    function automatic int delay_ns(input int overdrive_uv);
        if (overdrive_uv >= 0 && overdrive_uv < slow_band_uv) return slow_settle_ns;
        return settle_ns;
    endfunction

    task automatic settle(input int mine, input int wait_ns);
        #(wait_ns);
        if (mine == trial) settled = 1'b1;
    endtask

    // REARM high forces DET low; DET valid a settling time after it falls
    always @(rearm) begin
        trial = trial + 1;
        settled = 1'b0;
        if (rearm === 1'b0) fork
            settle(trial, delay_ns(vdd_uv - vrise_uv(trim)));
        join_none
    end

    // comparator with hysteresis
    always @(settled or vdd_uv or trim or rearm) begin
        if (rearm !== 1'b0 || !settled) above = 1'b0;
        else if (!above) above = vdd_uv >= vrise_uv(trim);
        else above = vdd_uv >= vrise_uv(trim) - HYST_UV;
    end

    assign det = rearm === 1'b1 ? 1'b0 : rearm === 1'b0 ? above : 1'bx;
endmodule
