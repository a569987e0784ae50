// GILFI column logic

module gilfi_column (
    input  logic       rst_n,
    input  logic       cmp_clk,
    input  logic       dcmp,
    input  logic       fin,
    input  logic       ref_reset,
    input  logic       integrate,
    output logic       rfl,
    output logic       rfh,
    output logic [2:0] dout
);

    logic decision;

    // Capture each decision as the strobe ends
    always_ff @(negedge cmp_clk or negedge rst_n) begin
        if (!rst_n) begin
            decision <= 1'b0;
            dout     <= '0;
        end else begin
            decision <= dcmp;
            dout     <= fin ? {2'b00, dcmp} : dout + {2'b00, dcmp};
        end
    end

    // Reference select
    assign rfl = ref_reset || (integrate && !decision);
    assign rfh = integrate && decision;

endmodule
