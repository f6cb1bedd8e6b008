// iglrefcal SAR co-simulation wrapper

// Bit map: din = {pd, vtrim[5:0], cmp, rst_n, clk}, dout = {sleep, vsel[5:0], done, cal, trim[5:0]}.
// One vector each way, because vlnggen reorders separate ports.
module iglrefcal_sar_cosim (
    input  wire [9:0]  din,
    output wire [14:0] dout
);

    iglrefcal_sar sar (
        .clk   (din[0]),
        .rst_n (din[1]),
        .cmp   (din[2]),
        .vtrim (din[8:3]),
        .pd    (din[9]),
        .cal   (dout[6]),
        .trim  (dout[5:0]),
        .done  (dout[7]),
        .vsel  (dout[13:8]),
        .sleep (dout[14])
    );

endmodule
