// ---------------------------------------------------------------------------
// pad_path.v: flip-flop and buffer driving OE_N of one gpiov2 pad
// ---------------------------------------------------------------------------

module pad_path (
    input  wire       clock,
    input  wire       data,
    input  wire       OUT,
    input  wire [2:0] DM,
    input  wire       SLOW,
    inout  wire       PAD
);

    wire oe_q;
    wire oe_n;

    // output enable
    sky130_fd_sc_hd__dfxtp_1 oe_flop (
        .CLK (clock),
        .D   (data),
        .Q   (oe_q)
    );

    sky130_fd_sc_hd__buf_2 oe_buffer (
        .A (oe_q),
        .X (oe_n)
    );

    // pad, OUT, DM and SLOW held by case analysis
    sky130_fd_io__top_gpiov2 pad (
        .PAD  (PAD),
        .OE_N (oe_n),
        .OUT  (OUT),
        .DM   (DM),
        .SLOW (SLOW)
    );

endmodule
