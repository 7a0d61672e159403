// Reset test of the start-up search: unknown outputs after reset and at every clock edge

`timescale 1ns / 1ps

module reset_tb;

    localparam int ClockNs = 100;
    localparam int RowNs = 800;
    localparam int StrobeRiseNs = 720;
    localparam int StrobeFallNs = 790;
    localparam int StepNs = 10;
    localparam int Rows = 600;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       strobe = 1'bx;
    logic       cmp = 1'bz;
    logic [5:0] code;
    logic       cal;
    logic       done;
    logic       rnd;

    cal_search dut (
        .clk   (clk),
        .rst_n (rst_n),
        .strobe(strobe),
        .cmp   (cmp),
        .code  (code),
        .cal   (cal),
        .done  (done),
        .rnd   (rnd)
    );

    int unknowns = 0;
    bit checking = 1'b0;
    bit row_timed;
    int seed = 29;

    task automatic check(input string moment);
        if ($isunknown(code) || $isunknown(cal) || $isunknown(done) || $isunknown(rnd)) begin
            unknowns++;
            $display("unknown output %s at %0.1f ns: code %b, CAL %b, DONE %b, RND %b", moment, $realtime, code, cal,
                     done, rnd);
        end
    endtask

    always @(posedge clk) if (checking) #0.1 check("after a rising clk edge");
    always @(negedge clk) if (checking) #0.1 check("after a falling clk edge");

    function automatic bit chance(input int one_in);
        return $urandom(seed) % one_in == 0;
    endfunction

    // inputs unknown until after the reset, then two rows of clock before the release
    initial begin
        #130 rst_n = 1'b0;
        #1 check("after reset");
        checking = 1'b1;

        #69;
        strobe = 1'b0;
        cmp = 1'b0;
        #(2 * RowNs - 200);
        fork
            forever begin
                clk = 1'b1;
                #(ClockNs / 2) clk = 1'b0;
                #(ClockNs / 2);
            end
        join_none
        #(RowNs) rst_n = 1'b1;

        // random rows, most with the row table's strobe and the rest with random pulses
        repeat (Rows) begin
            row_timed = !chance(4);
            for (int time_ns = 0; time_ns < RowNs; time_ns += StepNs) begin
                if (row_timed)
                    strobe = time_ns >= StrobeRiseNs && time_ns < StrobeFallNs;
                else if (chance(6))
                    strobe = !strobe;
                if (chance(5))
                    cmp = $urandom(seed) & 1;
                if (rst_n && chance(400))
                    rst_n = 1'b0;
                else if (!rst_n && chance(20))
                    rst_n = 1'b1;
                #StepNs;
            end
        end

        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
