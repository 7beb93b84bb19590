// 4-bit up-counter with synchronous reset, clocked on the falling edge
module counter4_negedge (
    input  wire       clk,
    input  wire       reset,
    output reg  [3:0] count
);
    always @(negedge clk)
        if (reset)
            count <= 4'd0;
        else
            count <= count + 4'd1;
endmodule
