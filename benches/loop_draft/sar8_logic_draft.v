// ----------------------------------------------------------------------
// sar8_logic_draft.v  draft asynchronous SAR sequencer and registers
// ----------------------------------------------------------------------
// The state is held in cross-coupled NOR latches built from kit cells,
// so the cells are instantiated here: abc cannot map combinational loops.

module sar8_logic_draft (
    input  wire       CLKS,
    input  wire       RDY,
    input  wire       OUTP,
    output wire       CMPCLK,
    output wire       DONE,
    output wire [8:0] D,
    output wire [8:1] DRVP,
    output wire [8:1] DRVN
);

    // ------------------------------------------------------------------
    // conversion start
    // ------------------------------------------------------------------
    // FORCE holds the drivers at reset while sampling and for one delay
    // cell after it; RST clears the registers inside that tail only.
    wire clks_late, force, rst;
    sg13g2_dlygate4sd3_1 u_clks_late (.X(clks_late), .A(CLKS));
    sg13g2_or2_1         u_force     (.X(force), .A(CLKS), .B(clks_late));
    sg13g2_nor2b_1       u_rst       (.Y(rst), .A(CLKS), .B_N(clks_late));

    // ------------------------------------------------------------------
    // ready delays
    // ------------------------------------------------------------------
    wire rdy_early, rdy_late, rdy_n, rdy_out_p;
    sg13g2_dlygate4sd3_1 u_rdy_early (.X(rdy_early), .A(RDY));
    sg13g2_dlygate4sd3_1 u_rdy_late  (.X(rdy_late), .A(rdy_early));
    sg13g2_inv_1         u_rdy_n     (.Y(rdy_n), .A(rdy_late));
    sg13g2_and2_1        u_rdy_out_p (.X(rdy_out_p), .A(rdy_early), .B(OUTP));

    // ------------------------------------------------------------------
    // comparator clock
    // ------------------------------------------------------------------
    wire cmpclk_raw;
    sg13g2_nor3_1 u_cmpclk     (.Y(cmpclk_raw), .A(force), .B(rdy_late), .C(DONE));
    sg13g2_buf_2  u_cmpclk_buf (.X(CMPCLK), .A(cmpclk_raw));

    // ------------------------------------------------------------------
    // step parity
    // ------------------------------------------------------------------
    // The parity turns on the latest ready copy, so that no capture enable
    // is still high when the next window opens. FORCE clears the master.
    wire master, master_n, parity, parity_n;
    sg13g2_a221oi_1 u_master   (.Y(master), .A1(rdy_late), .A2(parity), .B1(force), .B2(force),
                                .C1(master_n));
    sg13g2_a21oi_1  u_master_n (.Y(master_n), .A1(rdy_late), .A2(parity_n), .B1(master));
    sg13g2_a21oi_1  u_parity   (.Y(parity), .A1(rdy_n), .A2(master_n), .B1(parity_n));
    sg13g2_a21oi_1  u_parity_n (.Y(parity_n), .A1(rdy_n), .A2(master), .B1(parity));

    // ------------------------------------------------------------------
    // steps 1 to 9
    // ------------------------------------------------------------------
    // Step s decides register D[9-s]. Its window opens once step s-1 is
    // decided and the parity has turned, and closes when step s is decided.
    wire [9:0] decided, decided_n;
    wire [9:1] window, high, high_n;
    assign decided_n[0] = force;

    genvar s;
    generate
        for (s = 1; s <= 9; s = s + 1) begin : step
            if (s % 2)
                sg13g2_nor3_1 u_window (.Y(window[s]), .A(decided_n[s-1]), .B(decided[s]),
                                        .C(parity));
            else
                sg13g2_nor3_1 u_window (.Y(window[s]), .A(decided_n[s-1]), .B(decided[s]),
                                        .C(parity_n));

            // decision register, held until the next conversion starts
            sg13g2_a21oi_1 u_high_n (.Y(high_n[s]), .A1(rdy_out_p), .A2(window[s]), .B1(high[s]));
            sg13g2_nor2_1  u_high   (.Y(high[s]), .A(rst), .B(high_n[s]));
            assign D[9-s] = high[s];

            // decided, set one delay cell after the register
            sg13g2_a21oi_1 u_decided_n (.Y(decided_n[s]), .A1(rdy_late), .A2(window[s]),
                                        .B1(decided[s]));
            if (s < 9) begin : drive
                sg13g2_nor2_1 u_decided (.Y(decided[s]), .A(force), .B(decided_n[s]));
                sg13g2_nor2_1 u_drvp (.Y(DRVP[s]), .A(high_n[s]), .B(force));
                sg13g2_nor2_1 u_drvn (.Y(DRVN[s]), .A(decided_n[s]), .B(high[s]));
            end else begin : last
                // the last decided flag is DONE, held through sampling
                sg13g2_nor2_1 u_decided (.Y(decided[s]), .A(rst), .B(decided_n[s]));
            end
        end
    endgenerate

    sg13g2_buf_1 u_done (.X(DONE), .A(decided[9]));

endmodule
