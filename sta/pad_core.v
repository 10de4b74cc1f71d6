// ---------------------------------------------------------------------------
// pad_core.v: core logic driving one gpiov2 pad
// ---------------------------------------------------------------------------

module pad_core (
    input  wire       clock,
    input  wire       reset_n,
    input  wire       drive,
    input  wire [3:0] data,
    inout  wire       PAD
);

    reg  [3:0] count;
    wire       oe_q;
    wire       oe_n;
    wire       pad_out = ^(count ^ data);

    // counter
    always @(posedge clock or negedge reset_n)
        if (!reset_n)
            count <= 4'd0;
        else if (drive)
            count <= count + 4'd1;

    // output enable
    sky130_fd_sc_hd__dfxtp_1 oe_flop (
        .CLK (clock),
        .D   (!drive),
        .Q   (oe_q)
    );

    sky130_fd_sc_hd__buf_2 oe_buffer (
        .A (oe_q),
        .X (oe_n)
    );

    // pad, push-pull at full speed
    sky130_fd_io__top_gpiov2 pad (
        .PAD  (PAD),
        .OE_N (oe_n),
        .OUT  (pad_out),
        .DM   (3'b110),
        .SLOW (1'b0)
    );

endmodule
