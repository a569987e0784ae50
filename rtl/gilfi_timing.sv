// GILFI timing generator

module gilfi_timing (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic mode,
    input  logic sleep,
    output logic smp,
    output logic cmx,
    output logic sx,
    output logic az,
    output logic fin,
    output logic fb,
    output logic prf,
    output logic ref_reset,
    output logic integrate,
    output logic cmp_clk,
    output logic xfer,
    output logic pd,
    output logic busy
);

    // Slot lengths in 2.5 ns steps: 930 ns and 465 ns
    localparam int unsigned SlotLowNoise = 372;
    localparam int unsigned SlotFast = 186;

    // INIT lengths: 100 ns and 135 ns
    localparam int unsigned InitLowNoise = 40;
    localparam int unsigned InitFast = 54;

    localparam int unsigned InitStart = 7;
    localparam int unsigned CmxInit = 32;
    localparam int unsigned StrobeInit = 4;
    localparam int unsigned Integrate = 18;
    localparam int unsigned Cycle = 40;
    localparam int unsigned LaterCycles = 5;

    logic [8:0] step;
    logic       low_noise;
    logic       pending;
    logic       start_seen;
    logic       start_edge;

    logic [8:0] slot_last;
    logic [8:0] init_end;
    logic [8:0] transfer;

    assign slot_last = low_noise ? 9'(SlotLowNoise - 1) : 9'(SlotFast - 1);
    assign init_end  = low_noise ? 9'(InitStart + InitLowNoise) : 9'(InitStart + InitFast);
    assign transfer  = low_noise ? init_end + 9'(2 + Integrate + LaterCycles * Cycle) : init_end + 9'(2 + Integrate);

    // One conversion per start pulse, however long it is held
    assign start_edge = start && !start_seen;

    // Slot counter and start handshake
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen <= 1'b0;
            step       <= '0;
            busy       <= 1'b0;
            low_noise  <= 1'b1;
            pending    <= 1'b0;
        end else begin
            start_seen <= start;
            if (!busy) begin
                pending <= 1'b0;
                if (start_edge && !sleep) begin
                    busy      <= 1'b1;
                    step      <= '0;
                    low_noise <= mode;
                end
            end else if (step == slot_last) begin
                pending <= 1'b0;
                if ((start_edge || pending) && !sleep) begin
                    step      <= '0;
                    low_noise <= mode;
                end else begin
                    busy <= 1'b0;
                end
            end else begin
                step <= step + 9'd1;
                if (start_edge) pending <= 1'b1;
            end
        end
    end

    // Phase decode
    logic       d_smp, d_cmx, d_sx, d_az, d_fin, d_fb, d_prf, d_ref_reset, d_integrate, d_cmp_clk, d_xfer;
    logic [8:0] later;
    logic [5:0] offset;
    logic       in_later;

    always_comb begin
        later    = step - (init_end + 9'(2 + Integrate));
        offset   = 6'(later % Cycle);
        in_later = low_noise && step >= init_end + 9'(2 + Integrate) && step < transfer;

        d_smp = 1'b0;
        d_cmx = 1'b0;
        d_sx = 1'b0;
        d_az = 1'b0;
        d_fin = 1'b0;
        d_fb = 1'b0;
        d_prf = 1'b0;
        d_ref_reset = 1'b0;
        d_integrate = 1'b0;
        d_cmp_clk = 1'b0;
        d_xfer = 1'b0;

        if (!busy) begin
            // Idle: X side and output held at VCM
            d_cmx = 1'b1;
            d_sx  = 1'b1;
            d_az  = 1'b1;
        end else if (step < 9'(InitStart)) begin
            // Reset of both capacitors after the fb gap
            d_cmx       = step != 9'd0;
            d_sx        = step != 9'd0;
            d_az        = step != 9'd0;
            d_ref_reset = step >= 9'd1 && step <= 9'd5;
            d_prf       = step >= 9'd1 && step <= 9'd5;
        end else if (step < init_end) begin
            // INIT: first sample on both capacitors
            d_smp     = 1'b1;
            d_fin     = 1'b1;
            d_sx      = 1'b1;
            d_az      = 1'b1;
            d_cmx     = step < 9'(InitStart + CmxInit);
            d_cmp_clk = step >= init_end - 9'(StrobeInit);
        end else if (step == init_end) begin
            // Bottom-plate order: az opens first
            d_smp = 1'b1;
            d_fin = 1'b1;
            d_sx  = 1'b1;
        end else if (step == init_end + 9'd1) begin
            d_sx = 1'b1;
        end else if (step < init_end + 9'(2 + Integrate)) begin
            // First integration
            d_sx        = 1'b1;
            d_fb        = 1'b1;
            d_integrate = 1'b1;
        end else if (in_later) begin
            // Later cycle: strobe, reset Cs, sample, integrate
            d_fb        = 1'b1;
            d_cmp_clk   = offset <= 6'd1;
            d_integrate = offset == 6'd0 || offset >= 6'd22;
            d_ref_reset = offset >= 6'd2 && offset <= 6'd4;
            d_cmx       = offset >= 6'd2 && offset <= 6'd19;
            d_smp       = offset >= 6'd6 && offset <= 6'd20;
            d_sx        = offset >= 6'd22;
        end else begin
            // Transfer: the OTA holds the residue on fb
            d_fb        = 1'b1;
            d_integrate = step == transfer;
            d_xfer      = step >= transfer + 9'd2 && step <= slot_last - 9'd2;
        end
    end

    // Registered phase lines
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            smp <= 1'b0;
            cmx <= 1'b1;
            sx <= 1'b1;
            az <= 1'b1;
            fin <= 1'b0;
            fb <= 1'b0;
            prf <= 1'b0;
            ref_reset <= 1'b0;
            integrate <= 1'b0;
            cmp_clk <= 1'b0;
            xfer <= 1'b0;
            pd <= 1'b1;
        end else begin
            smp <= d_smp;
            cmx <= d_cmx;
            sx <= d_sx;
            az <= d_az;
            fin <= d_fin;
            fb <= d_fb;
            prf <= d_prf;
            ref_reset <= d_ref_reset;
            integrate <= d_integrate;
            cmp_clk <= d_cmp_clk;
            xfer <= d_xfer;
            pd <= sleep && !busy;
        end
    end

endmodule
