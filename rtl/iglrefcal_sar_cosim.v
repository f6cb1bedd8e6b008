// iglrefcal SAR co-simulation wrapper

// Bit map: din = {cmp, rst_n, clk}, dout = {done, cal, trim[5:0]}.
// One vector each way, because vlnggen reorders separate ports.
module iglrefcal_sar_cosim (
    input  wire [2:0] din,
    output wire [7:0] dout
);

    iglrefcal_sar sar (
        .clk   (din[0]),
        .rst_n (din[1]),
        .cmp   (din[2]),
        .cal   (dout[6]),
        .trim  (dout[5:0]),
        .done  (dout[7])
    );

endmodule
