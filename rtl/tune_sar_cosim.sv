// tune_sar behind one input and one output vector, for ngspice's d_cosim
`timescale 1ns/1ps

module tune_sar_cosim (
    input  logic [2:0]  din,
    output logic [17:0] dout
);

    logic clk;
    logic rst_n;
    logic cmp;

    // d_cosim hands over the first node of a vector as its MSB. An unknown
    // comparator level reads as low, as the synchroniser would resolve it.
    assign {clk, rst_n} = din[2:1];
    assign cmp = din[0] === 1'b1;

    tune_sar sar (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp   (cmp),
        .code  (dout[17:12]),
        .trim  (dout[11:5]),
        .trial (dout[4]),
        .tone_p(dout[3]),
        .tone_n(dout[2]),
        .cal_en(dout[1]),
        .done  (dout[0])
    );

endmodule
