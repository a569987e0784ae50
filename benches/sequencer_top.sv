// GILFI logic testbench top

module sequencer_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       mode,
    input  logic       sleep,
    input  logic       dcmp,
    output logic       smp,
    output logic       cmx,
    output logic       sx,
    output logic       az,
    output logic       fin,
    output logic       fb,
    output logic       prf,
    output logic       rfl,
    output logic       rfh,
    output logic       cmp_clk,
    output logic       xfer,
    output logic       pd,
    output logic       pd_preamp,
    output logic       busy,
    output logic [2:0] dout
);

    logic ref_reset, integrate;

    // Wire both blocks as the stage does
    gilfi_timing timing (
        .clk, .rst_n, .start, .mode, .sleep,
        .smp, .cmx, .sx, .az, .fin, .fb, .prf, .ref_reset, .integrate, .cmp_clk, .xfer, .pd, .pd_preamp, .busy
    );

    gilfi_column column (
        .rst_n, .cmp_clk, .dcmp, .fin, .ref_reset, .integrate,
        .rfl, .rfh, .dout
    );

endmodule
