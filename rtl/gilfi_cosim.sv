// GILFI logic for d_cosim

`timescale 1ns / 1ps

module gilfi_cosim (
    input  logic [5:0]  in_bits,
    output logic [16:0] out_bits
);

    logic clk, rst_n, start, mode, sleep, dcmp;
    assign {dcmp, sleep, mode, start, rst_n, clk} = in_bits;

    logic smp, cmx, sx, az, fin, fb, prf, ref_reset, integrate, cmp_clk, xfer, pd, pd_preamp, busy;
    logic rfl, rfh;
    logic [2:0] dout;

    gilfi_timing timing (
        .clk, .rst_n, .start, .mode, .sleep,
        .smp, .cmx, .sx, .az, .fin, .fb, .prf, .ref_reset, .integrate, .cmp_clk, .xfer, .pd, .pd_preamp, .busy
    );

    gilfi_column column (
        .rst_n, .cmp_clk, .dcmp, .fin, .ref_reset, .integrate,
        .rfl, .rfh, .dout
    );

    // Pack the outputs; dout_valid is the transfer strobe
    assign out_bits = {busy, xfer, dout, pd_preamp, pd, cmp_clk, prf, fb, fin, az, sx, cmx, rfh, rfl, smp};

endmodule
