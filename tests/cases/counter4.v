// 4-bit up-counter with synchronous reset
module counter4 (
    input  wire       clk,
    input  wire       reset,
    output reg  [3:0] count
);
    always @(posedge clk)
        if (reset)
            count <= 4'd0;
        else
            count <= count + 4'd1;
endmodule
