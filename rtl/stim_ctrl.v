`timescale 1us / 1ns

module stim_ctrl #(
    parameter SHORT = 0
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       start,
    input  wire       abort_on_alarm,
    input  wire [4:0] thr_in,
    input  wire [4:0] off_in,
    input  wire       cmpc,
    input  wire       cmpa,
    output wire [4:0] thr,
    output wire [4:0] off,
    output wire       en,
    output wire       sg,
    output wire       smp,
    output wire       cat,
    output wire       ano,
    output wire       sht,
    output wire       dn,
    output wire       dp,
    output wire       alarm_cat,
    output wire       alarm_ano
);

    wire period_start;

    stim_seq #(.SHORT(SHORT)) sequencer (
        .clk(clk), .rst_n(rst_n), .start(start), .abort_on_alarm(abort_on_alarm),
        .alarm(alarm_cat || alarm_ano), .thr_in(thr_in), .off_in(off_in),
        .thr(thr), .off(off), .en(en), .sg(sg), .smp(smp), .cat(cat), .ano(ano),
        .sht(sht), .dn(dn), .dp(dp), .period_start(period_start)
    );

    alarm_latch latch (
        .clk(clk), .rst_n(rst_n), .period_start(period_start), .cat(cat), .ano(ano),
        .cmpc(cmpc), .cmpa(cmpa), .alarm_cat(alarm_cat), .alarm_ano(alarm_ano)
    );

endmodule
