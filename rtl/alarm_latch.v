`timescale 1us / 1ns

module alarm_latch #(
    parameter BLANK = 2
) (
    input  wire clk,
    input  wire rst_n,
    input  wire period_start,
    input  wire cat,
    input  wire ano,
    input  wire cmpc,
    input  wire cmpa,
    output reg  alarm_cat,
    output reg  alarm_ano
);

    // clocks that the present phase has run, held at BLANK; a comparator is
    // read from BLANK clocks after the phase starts
    reg [3:0] elapsed;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            elapsed <= 0;
            alarm_cat <= 0;
            alarm_ano <= 0;
        end else begin
            if (!(cat || ano))
                elapsed <= 0;
            else if (elapsed < BLANK)
                elapsed <= elapsed + 4'd1;

            if (period_start) begin
                alarm_cat <= 0;
                alarm_ano <= 0;
            end else begin
                if (cat && elapsed >= BLANK - 1 && cmpc)
                    alarm_cat <= 1;
                if (ano && elapsed >= BLANK - 1 && cmpa)
                    alarm_ano <= 1;
            end
        end
    end

endmodule
