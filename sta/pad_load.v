// ---------------------------------------------------------------------------
// pad_load.v: the pad alone, its PAD net on a top port
// ---------------------------------------------------------------------------

module pad_load (
    inout  wire       PAD,
    input  wire       OE_N,
    input  wire       OUT,
    input  wire [2:0] DM,
    input  wire       SLOW
);

    sky130_fd_io__top_gpiov2 pad (
        .PAD  (PAD),
        .OE_N (OE_N),
        .OUT  (OUT),
        .DM   (DM),
        .SLOW (SLOW)
    );

endmodule
