module garbled (
    input  wire clk,
    output reg  q
);
    always @(posedge clk)
        q <= ;
endmodule
