module registered (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire [1:0] d,
    output reg  [1:0] q,
    output reg        toggle
);
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q <= 0;
            toggle <= 0;
        end else begin
            if (load)
                q <= d;
            toggle <= !toggle;
        end
    end
endmodule

module decoded (
    input  wire clk,
    input  wire rst_n,
    output reg  a,
    output wire both
);
    reg b;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a <= 0;
            b <= 0;
        end else begin
            a <= !a;
            b <= a;
        end
    end
    assign both = a && b;
endmodule

module tied (
    input  wire clk,
    input  wire d,
    output reg  q,
    output wire low
);
    always @(posedge clk)
        q <= d;
    assign low = 1'b0;
endmodule

module passed (
    input  wire clk,
    input  wire d,
    output wire [1:0] q
);
    reg held;
    always @(posedge clk)
        held <= d;
    assign q = {held, d};
endmodule

module latched (
    input  wire gate,
    input  wire d,
    output reg  q
);
    always @(*)
        if (gate)
            q = d;
endmodule
