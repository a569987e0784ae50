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
    output logic pd_preamp,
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

    // Wake time after pd falls: 200 steps, 0.5 us
    localparam int unsigned WakeSteps = 200;

    // Preamplifier hold after pd falls: 160 steps, 0.4 us
    localparam int unsigned PreampSteps = 160;

    localparam int unsigned FirstLength = 2 + Integrate;
    localparam int unsigned TransferLowNoise = SlotLowNoise - (InitStart + InitLowNoise + FirstLength + LaterCycles * Cycle);
    localparam int unsigned TransferFast = SlotFast - (InitStart + InitFast + FirstLength);

    logic       low_noise;
    logic       pending;
    logic       pending_mode;
    logic       start_seen;
    logic       start_edge;
    logic       next_mode;
    logic [8:0] wake_count;
    logic       awake;
    logic       sleeping;
    logic       preamp_held;

    // Segment flags (one-hot) and the step within the segment
    logic       in_precharge;
    logic       in_init;
    logic       in_first;
    logic       in_later;
    logic       in_transfer;
    logic [6:0] position;
    logic [2:0] cycle;

    logic [6:0] init_length;
    logic [6:0] transfer_length;
    logic       slot_end;

    assign init_length     = low_noise ? 7'(InitLowNoise) : 7'(InitFast);
    assign transfer_length = low_noise ? 7'(TransferLowNoise) : 7'(TransferFast);

    // One conversion per start pulse, however long it is held
    assign start_edge = start && !start_seen;

    // A held start keeps the mode of its own pulse; a later pulse before it begins replaces it
    assign next_mode = start_edge ? mode : pending_mode;

    // Wake count: runs while pd is low and restarts whenever pd is high. It counts down through
    // zero, and the borrow into its top bit marks the stage awake without a compare. It loads two
    // short of the wake time, because pd is registered and the borrow takes a step, so a held start
    // begins (busy rises) exactly WakeSteps edges after pd falls.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_count <= 9'(WakeSteps - 2);
        end else if (pd) begin
            wake_count <= 9'(WakeSteps - 2);
        end else if (!awake) begin
            wake_count <= wake_count - 9'd1;
        end
    end

    // The count reloads only on the edge after pd rises, so on the edge on which a one-step sleep ends
    // its top bit still reads awake from before the sleep. Hold the stage asleep while pd is high.
    assign awake = wake_count[8] && !pd;

    // Preamplifier hold on the wake count, which reads WakeSteps - 1 - k just before the k-th edge
    // after pd falls, so pd_preamp falls on edge PreampSteps. The count is loaded only on the edge
    // after pd rises, so pd itself holds the preamplifier on the edge on which a one-step sleep ends.
    assign preamp_held = pd || (!awake && wake_count >= 9'(WakeSteps - PreampSteps));

    // Start handshake
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen   <= 1'b0;
            busy         <= 1'b0;
            low_noise    <= 1'b1;
            pending      <= 1'b0;
            pending_mode <= 1'b1;
        end else begin
            start_seen <= start;
            if (start_edge) begin
                pending_mode <= mode;
            end

            // Sleep while idle drops a start held over the wake count, as it drops one at a slot end
            if (!busy) begin
                if (sleep) begin
                    pending <= 1'b0;
                end else if ((start_edge || pending) && awake) begin
                    busy      <= 1'b1;
                    low_noise <= next_mode;
                    pending   <= 1'b0;
                end else if (start_edge) begin
                    pending <= 1'b1;
                end
            end else if (slot_end) begin
                pending <= 1'b0;
                if ((start_edge || pending) && !sleep) begin
                    low_noise <= next_mode;
                end else begin
                    busy <= 1'b0;
                end
            end else if (start_edge) begin
                pending <= 1'b1;
            end
        end
    end

    // Segment sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_precharge <= 1'b1;
            in_init      <= 1'b0;
            in_first     <= 1'b0;
            in_later     <= 1'b0;
            in_transfer  <= 1'b0;
            position     <= '0;
            cycle        <= '0;
            slot_end     <= 1'b0;
        end else if (!busy || slot_end) begin
            // Load the first step while idle and at every slot end, whether or not a slot follows.
            // This keeps start, sleep and pending out of the counter paths.
            in_precharge <= 1'b1;
            in_init      <= 1'b0;
            in_first     <= 1'b0;
            in_later     <= 1'b0;
            in_transfer  <= 1'b0;
            position     <= '0;
            cycle        <= '0;
            slot_end     <= 1'b0;
        end else begin
            position <= position + 7'd1;

            // Register the last step one step early, which keeps its compare out of the reload path
            slot_end <= in_transfer && position == transfer_length - 7'd2;

            if (in_precharge && position == 7'(InitStart - 1)) begin
                in_precharge <= 1'b0;
                in_init      <= 1'b1;
                position     <= '0;
            end

            if (in_init && position == init_length - 7'd1) begin
                in_init  <= 1'b0;
                in_first <= 1'b1;
                position <= '0;
            end

            if (in_first && position == 7'(FirstLength - 1)) begin
                in_first    <= 1'b0;
                in_later    <= low_noise;
                in_transfer <= !low_noise;
                position    <= '0;
            end

            if (in_later && position == 7'(Cycle - 1)) begin
                position <= '0;
                cycle    <= cycle + 3'd1;
                if (cycle == 3'(LaterCycles - 1)) begin
                    in_later    <= 1'b0;
                    in_transfer <= 1'b1;
                end
            end
        end
    end

    // Phase decode
    logic d_smp, d_cmx, d_sx, d_az, d_fin, d_fb, d_prf, d_ref_reset, d_integrate, d_cmp_clk, d_xfer;

    always_comb begin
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
            // az waits one step for fb to open, as it does before every conversion, because a slot
            // that ends with no start behind it would otherwise open fb and close az together.
            d_cmx = 1'b1;
            d_sx  = 1'b1;
            d_az  = !fb;
        end else if (in_precharge) begin
            // Reset of both capacitors after the fb gap
            d_cmx       = position != 7'd0;
            d_sx        = position != 7'd0;
            d_az        = position != 7'd0;
            d_ref_reset = position >= 7'd1 && position <= 7'd5;
            d_prf       = position >= 7'd1 && position <= 7'd5;
        end else if (in_init) begin
            // INIT: first sample on both capacitors
            d_smp     = 1'b1;
            d_fin     = 1'b1;
            d_sx      = 1'b1;
            d_az      = 1'b1;
            d_cmx     = position < 7'(CmxInit);
            d_cmp_clk = position >= init_length - 7'(StrobeInit);
        end else if (in_first) begin
            // Bottom-plate order: az opens first, then the first integration
            d_smp       = position == 7'd0;
            d_fin       = position == 7'd0;
            d_sx        = 1'b1;
            d_fb        = position >= 7'd2;
            d_integrate = position >= 7'd2;
        end else if (in_later) begin
            // Later cycle: strobe, reset Cs, sample, integrate
            d_fb        = 1'b1;
            d_cmp_clk   = position <= 7'd1;
            d_integrate = position == 7'd0 || position >= 7'd22;
            d_ref_reset = position >= 7'd2 && position <= 7'd4;
            d_cmx       = position >= 7'd2 && position <= 7'd19;
            d_smp       = position >= 7'd6 && position <= 7'd20;
            d_sx        = position >= 7'd22;
        end else begin
            // Transfer: the OTA holds the residue on fb
            d_fb        = 1'b1;
            d_integrate = position == 7'd0;
            d_xfer      = position >= 7'd2 && position <= transfer_length - 7'd3;
        end
    end

    // Power-down takes effect once no conversion runs
    assign sleeping = sleep && !busy;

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
            pd_preamp <= 1'b1;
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
            pd <= sleeping;
            pd_preamp <= sleeping || preamp_held;
        end
    end

endmodule
