`timescale 1us / 1ns

module stim_seq #(
    parameter SHORT = 0
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       start,
    input  wire       abort_on_alarm,
    input  wire       alarm,
    input  wire [4:0] thr_in,
    input  wire [4:0] off_in,
    output reg  [4:0] thr,
    output reg  [4:0] off,
    output reg        en,
    output reg        sg,
    output reg        smp,
    output reg        cat,
    output reg        ano,
    output reg        sht,
    output reg        dn,
    output reg        dp,
    output wire       period_start
);

    // phase lengths in clocks of 1 us
    localparam [10:0] SMP_LEN = 11'd50;
    localparam [10:0] GAP_LEN = 11'd10;
    localparam [10:0] CAT_LEN = SHORT ? 11'd100 : 11'd1000;
    localparam [10:0] ANO_LEN = SHORT ? 11'd100 : 11'd1000;
    localparam [10:0] SHT_LEN = SHORT ? 11'd92 : 11'd920;

    localparam [2:0] IDLE = 3'd0;
    localparam [2:0] SAMPLE = 3'd1;
    localparam [2:0] GAP1 = 3'd2;
    localparam [2:0] CATHODIC = 3'd3;
    localparam [2:0] GAP2 = 3'd4;
    localparam [2:0] ANODIC = 3'd5;
    localparam [2:0] GAP3 = 3'd6;
    localparam [2:0] SHORTING = 3'd7;

    reg [2:0] phase;
    reg [10:0] count;

    function [10:0] length;
        input [2:0] which;
        case (which)
            SAMPLE: length = SMP_LEN;
            CATHODIC: length = CAT_LEN;
            ANODIC: length = ANO_LEN;
            SHORTING: length = SHT_LEN;
            default: length = GAP_LEN;
        endcase
    endfunction

    wire last = count == length(phase) - 11'd1;
    wire stimulating = phase == CATHODIC || phase == GAP2 || phase == ANODIC;

    assign period_start = (phase == IDLE || (phase == SHORTING && last)) && start;

    // next state
    reg [2:0] phase_next;
    reg [10:0] count_next;

    always @(*) begin
        phase_next = phase;
        count_next = count + 11'd1;
        if (period_start) begin
            phase_next = SAMPLE;
            count_next = 0;
        end else if (phase == IDLE) begin
            count_next = 0;
        end else if (abort_on_alarm && alarm && stimulating) begin
            phase_next = SHORTING;
            count_next = 0;
        end else if (last) begin
            phase_next = phase == SHORTING ? IDLE : phase + 3'd1;
            count_next = 0;
        end
    end

    // every control is a flop output, decoded from the next state, because a decode of the
    // phase register can pulse SG or SMP while several of its bits change
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            count <= 0;
            {en, sg, smp, cat, ano, sht, dn, dp} <= 8'd0;
        end else begin
            phase <= phase_next;
            count <= count_next;
            smp <= phase_next == SAMPLE;
            sg <= phase_next == SAMPLE && count_next < SMP_LEN - 11'd1;
            dn <= phase_next == GAP1;
            cat <= phase_next == CATHODIC;
            dp <= phase_next == GAP2;
            ano <= phase_next == ANODIC;
            sht <= phase_next == SHORTING;
            en <= phase_next == SAMPLE || phase_next == GAP1 || phase_next == CATHODIC
                || phase_next == GAP2 || phase_next == ANODIC;
        end
    end

    // the codes are taken as sampling starts and held to the end of the period,
    // so a code change after sampling cannot unbalance the copy
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            thr <= 0;
            off <= 0;
        end else if (period_start) begin
            thr <= thr_in;
            off <= off_in;
        end
    end

endmodule
