// The sequencer steps the SAR through one conversion every sixteen clock
// cycles: tracking, eight MSB-first decisions, residue clear and residue
// share. A decision of 1 raises that weight's DP and a decision of 0 its DN,
// and the bottom plates return at the start of the next conversion.
// Power-down turns the header (HDR_EN) off and clamps VDDA (DISCH) two
// cycles later. On wake the clamp opens, the header turns on two cycles later
// and the sequencer waits 64 cycles with every analog control low, then
// brings the residue capacitors back to the input common mode through SAMPLE
// and SHARE before the first conversion.
module kempas_seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    input  logic       CMPP,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic       CMPN,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic       SAMPLE,
    output logic       CMPCLK,
    output logic       CLEAR,
    output logic       SHARE,
    output logic       HDR_EN,
    output logic       DISCH,
    output logic [7:0] DP,
    output logic [7:0] DN,
    output logic [7:0] CODE,
    output logic       CODE_VALID,
    output logic       READY
);

    typedef enum logic [2:0] {
        DOWN,
        WAKE_GAP,
        RAMP,
        RESTORE,
        CONVERT,
        SLEEP_GAP
    } mode_t;

    localparam int GAP_CYCLES  = 2;
    localparam int RAMP_CYCLES = 64;

    typedef logic [$clog2(RAMP_CYCLES)-1:0] timer_t;

    mode_t      mode;
    logic [3:0] cycle;
    timer_t     timer;
    logic [1:0] pd_sync;
    logic       pd_seen;
    logic       converting;
    logic       restoring;
    logic       plates_home;
    logic       compare_enable;
    logic       clear_enable;
    logic       share_enable;
    logic       restore_share_rise;
    logic       restore_share_fall;
    logic [7:0] switch_p;
    logic [7:0] switch_n;
    logic [2:0] bit_index;
    logic       clipped;

    // PD synchroniser
    // It resets high, which makes every reset end in the full wake sequence.
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) pd_sync <= 2'b11;
        else        pd_sync <= {pd_sync[0], PD};

    assign pd_seen = pd_sync[1];

    // Mode and cycle count
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            mode               <= DOWN;
            cycle              <= '0;
            timer              <= '0;
            HDR_EN             <= 1'b0;
            DISCH              <= 1'b1;
            plates_home        <= 1'b1;
            restore_share_rise <= 1'b0;
            CODE               <= '0;
            CODE_VALID         <= 1'b0;
            READY              <= 1'b0;
        end else begin
            CODE_VALID         <= 1'b0;
            restore_share_rise <= 1'b0;

            case (mode)
                DOWN:
                    if (!pd_seen) begin
                        mode  <= WAKE_GAP;
                        DISCH <= 1'b0;
                        timer <= '0;
                    end

                WAKE_GAP:
                    if (pd_seen) begin
                        mode  <= DOWN;
                        DISCH <= 1'b1;
                    end else if (timer == timer_t'(GAP_CYCLES - 1)) begin
                        mode   <= RAMP;
                        HDR_EN <= 1'b1;
                        timer  <= '0;
                    end else begin
                        timer <= timer + timer_t'(1);
                    end

                RAMP:
                    if (pd_seen) begin
                        mode   <= SLEEP_GAP;
                        HDR_EN <= 1'b0;
                        timer  <= '0;
                    end else if (timer == timer_t'(RAMP_CYCLES - 1)) begin
                        mode  <= RESTORE;
                        cycle <= '0;
                    end else begin
                        timer <= timer + timer_t'(1);
                    end

                // Residue restore, cycles 0 to 7
                RESTORE:
                    if (pd_seen) begin
                        mode   <= SLEEP_GAP;
                        HDR_EN <= 1'b0;
                        timer  <= '0;
                    end else if (cycle == 4'd7) begin
                        mode  <= CONVERT;
                        cycle <= '0;
                    end else begin
                        cycle              <= cycle + 4'd1;
                        restore_share_rise <= (cycle <= 4'd3);
                    end

                CONVERT: begin
                    cycle <= cycle + 4'd1;

                    if (cycle == 4'd0)
                        plates_home <= 1'b0;

                    if (cycle == 4'd13) begin
                        CODE       <= switch_p;
                        CODE_VALID <= 1'b1;
                        READY      <= 1'b1;
                    end

                    // The bottom plates return here, at 0r of the next
                    // conversion, whether or not power-down follows.
                    if (cycle == 4'd15) begin
                        plates_home <= 1'b1;
                        if (pd_seen) begin
                            mode   <= SLEEP_GAP;
                            HDR_EN <= 1'b0;
                            READY  <= 1'b0;
                            timer  <= '0;
                        end
                    end
                end

                SLEEP_GAP:
                    if (timer == timer_t'(GAP_CYCLES - 1)) begin
                        mode  <= DOWN;
                        DISCH <= 1'b1;
                    end else begin
                        timer <= timer + timer_t'(1);
                    end

                default: mode <= DOWN;
            endcase
        end
    end

    assign converting = (mode == CONVERT);
    assign restoring  = (mode == RESTORE);
    assign bit_index  = 3'(4'd13 - cycle);
    assign clipped    = (switch_p == 8'hFF) || (switch_n == 8'hFF);

    // Falling-edge phase controls
    // Each enable is set at the falling edge ahead of the high phase that it
    // gates, so compare_enable is set in cycles 5 to 12 for the pulses of
    // cycles 6 to 13. CMPN is the complement of CMPP behind the comparator's
    // SR latch, and decisions are taken from CMPP alone.
    //
    // pd_seen already holds what the mode logic will act on at the next
    // rising edge. The restore CLEAR checks it, so that a power-down at 6r
    // does not start a CLEAR pulse on the edge where the header turns off.
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            SAMPLE             <= 1'b0;
            compare_enable     <= 1'b0;
            clear_enable       <= 1'b0;
            share_enable       <= 1'b0;
            restore_share_fall <= 1'b0;
            switch_p           <= '0;
            switch_n           <= '0;
        end else begin
            SAMPLE             <= (converting || restoring) && cycle <= 4'd4;
            compare_enable     <= converting && cycle >= 4'd5 && cycle <= 4'd12;
            clear_enable       <= (converting && cycle == 4'd13) ||
                                  (restoring && cycle == 4'd5 && !pd_seen);
            share_enable       <= converting && cycle == 4'd14 && !clipped;
            restore_share_fall <= restoring && cycle <= 4'd3;

            if (!converting || cycle == 4'd0) begin
                switch_p <= '0;
                switch_n <= '0;
            end else if (cycle >= 4'd6 && cycle <= 4'd13) begin
                switch_p[bit_index] <= CMPP;
                switch_n[bit_index] <= !CMPP;
            end
        end
    end

    // Gated clock pulses
    // The restore SHARE is the AND of a rising-edge and a falling-edge flop.
    // Only one of them changes on any edge, so it cannot glitch either.
    assign CMPCLK = CLK & compare_enable;
    assign CLEAR  = CLK & clear_enable;
    assign SHARE  = (CLK & share_enable) | (restore_share_rise & restore_share_fall);

    // Bottom-plate drivers
    // The falling-edge switch flops only clear at 0f. plates_home masks them
    // from 0r, where the plates must already be back at VREF.
    assign DP = switch_p & ~{8{plates_home}};
    assign DN = switch_n & ~{8{plates_home}};

endmodule
