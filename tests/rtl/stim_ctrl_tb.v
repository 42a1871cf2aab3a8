`timescale 1us / 1ns

module stim_ctrl_tb;

    parameter SHORT = 0;

    localparam integer CAT_LEN = SHORT ? 100 : 1000;
    localparam integer SHT_LEN = SHORT ? 92 : 920;
    localparam integer PERIOD = SHORT ? 372 : 3000;

    reg clk = 0;
    reg rst_n = 0;
    reg start = 0;
    reg abort_on_alarm = 0;
    reg [4:0] thr_in = 5'd31;
    reg [4:0] off_in = 5'd31;
    reg cmpc = 0;
    reg cmpa = 0;
    wire [4:0] thr;
    wire [4:0] off;
    wire en, sg, smp, cat, ano, sht, dn, dp, alarm_cat, alarm_ano;

    integer passed = 0;
    integer failed = 0;

    stim_ctrl #(.SHORT(SHORT)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .abort_on_alarm(abort_on_alarm),
        .thr_in(thr_in), .off_in(off_in), .cmpc(cmpc), .cmpa(cmpa), .thr(thr), .off(off),
        .en(en), .sg(sg), .smp(smp), .cat(cat), .ano(ano), .sht(sht), .dn(dn), .dp(dp),
        .alarm_cat(alarm_cat), .alarm_ano(alarm_ano)
    );

    always #0.5 clk = !clk;

    // a bench that hangs fails after eight full periods of simulated time
    initial begin
        #(8 * 3000);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "stim_ctrl_tb: time-out at %0t us", $time);
    end

    task check;
        input condition;
        input [8*100-1:0] what;
        begin
            if (condition) begin
                passed = passed + 1;
            end else begin
                failed = failed + 1;
                $display("FAIL at %0d us: %0s", $time, what);
            end
        end
    endtask

    // trace of one period: each output's high time and its first rise, in clocks from the period's start
    integer cycle;
    integer high [0:8];
    integer rise [0:8];
    integer fall [0:8];
    integer overlaps;
    integer index;
    reg [8:0] now;
    reg [8:0] previous;

    task trace_period;
        begin
            for (index = 0; index < 9; index = index + 1) begin
                high[index] = 0;
                rise[index] = -1;
                fall[index] = -1;
            end
            overlaps = 0;
            previous = 0;
            for (cycle = 0; cycle < PERIOD; cycle = cycle + 1) begin
                @(negedge clk);
                now = {en, sg, smp, cat, ano, sht, dn, dp, 1'b0};
                for (index = 1; index < 9; index = index + 1) begin
                    if (now[index]) high[index] = high[index] + 1;
                    if (now[index] && !previous[index] && rise[index] < 0) rise[index] = cycle;
                    if (!now[index] && previous[index] && fall[index] < 0) fall[index] = cycle;
                end
                if (smp + cat + ano + sht + dn + dp > 1) overlaps = overlaps + 1;
                if (sg && !smp) overlaps = overlaps + 1;
                previous = now;
            end
        end
    endtask

    // a START pulse once the previous period has ended
    task begin_period;
        begin
            wait (!en && !sht);
            @(negedge clk) start = 1;
            @(posedge clk) #0.001 start = 0;
        end
    endtask

    // bit places in the trace: en 8, sg 7, smp 6, cat 5, ano 4, sht 3, dn 2, dp 1
    initial begin
        #2.2 rst_n = 1;

        // one clean period from a start pulse
        begin_period;
        trace_period;
        check(high[6] == 50, "SMP lasts 50 clocks");
        check(high[7] == 49 && rise[7] == rise[6] && fall[7] == fall[6] - 1, "SG rises with SMP and falls one clock before it");
        check(high[2] == 10 && rise[2] == fall[6], "DN fills the gap after SMP");
        check(high[5] == CAT_LEN && rise[5] == rise[2] + 10, "CAT follows a 10 clock gap");
        check(high[1] == 10 && rise[1] == fall[5], "DP fills the gap after CAT");
        check(high[4] == CAT_LEN && rise[4] == fall[5] + 10, "ANO lasts as long as CAT, after a 10 clock gap");
        check(high[3] == SHT_LEN && rise[3] == fall[4] + 10, "SHT follows ANO after a 10 clock gap");
        check(fall[3] == PERIOD - 0 || fall[3] == -1 || fall[3] == rise[3] + SHT_LEN, "the period ends with SHT");
        check(high[8] == 50 + 10 + CAT_LEN + 10 + CAT_LEN && rise[8] == rise[6] && fall[8] == fall[4], "EN from the start of SMP to the end of ANO");
        check(overlaps == 0, "no two phase controls overlap");
        check(rise[6] + 50 + 10 + CAT_LEN + 10 + CAT_LEN + 10 + SHT_LEN == PERIOD + rise[6], "the phases add up to the period");
        @(negedge clk);
        check(!en && !sht && !smp, "idle after one period without START");

        // codes: taken as SMP starts and held to the end of the period
        thr_in = 5'd7;
        off_in = 5'd9;
        wait (!en && !sht);
        @(negedge clk) start = 1;
        @(posedge clk) #0.001 begin
            start = 0;
            thr_in = 5'd1;
            off_in = 5'd2;
        end
        check(thr == 5'd7 && off == 5'd9, "codes present at the SMP start edge are taken");
        repeat (45) @(posedge clk);
        #0.001 thr_in = 5'd3;
        repeat (10) @(posedge clk);
        #0.001 off_in = 5'd4;
        repeat (20) @(posedge clk);
        #0.001 thr_in = 5'd5;
        check(thr == 5'd7 && off == 5'd9, "codes changed on the start edge, late in SMP, in the gap and in CAT are not taken");
        repeat (PERIOD - 80) @(posedge clk);
        check(thr == 5'd7 && off == 5'd9, "codes held to the end of the period");

        // blanking: a comparator high over the clock 1 us into CAT is ignored, over the clock at 2 us latched
        thr_in = 5'd31;
        off_in = 5'd31;
        begin_period;
        wait (cat);
        #0.5 cmpc = 1;
        #1.4 cmpc = 0;
        @(posedge clk) #0.6;
        check(!alarm_cat, "CMPC high only before the blanking time ends is ignored");
        wait (ano);
        #0.2 cmpc = 1;
        #3 cmpc = 0;
        check(!alarm_cat, "CMPC high in ANO does not raise the cathodic alarm");
        #1.7 cmpa = 1;
        #0.3 cmpa = 0;
        check(alarm_ano, "CMPA high over a clock after the blanking time in ANO is latched");
        wait (!ano);
        repeat (20) @(posedge clk);
        check(alarm_ano, "the alarm is held after the phase");
        begin_period;
        check(!alarm_ano && !alarm_cat, "the alarm clears at the next START");
        wait (!en);
        wait (sht);
        wait (!sht);
        @(negedge clk);
        check(!alarm_cat && !alarm_ano, "a clean period leaves no alarm");

        // just after blanking in CAT, and the abort that ends the period in SHT
        abort_on_alarm = 1;
        begin_period;
        wait (cat);
        #1.95 cmpc = 1;
        #0.5 cmpc = 0;
        check(alarm_cat, "CMPC high over the clock 2 us into CAT is latched");
        @(posedge clk) #0.001;
        check(sht && !cat, "with ABORT set, an alarm ends the period in SHT at once");
        cycle = 0;
        while (sht) begin
            @(posedge clk) #0.001;
            cycle = cycle + 1;
            check(!ano, "no anodic phase after an abort");
        end
        check(cycle == SHT_LEN, "SHT after an abort has its full length");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed)
            $fatal(1, "stim_ctrl_tb: %0d checks failed", failed);
        $finish;
    end

endmodule
