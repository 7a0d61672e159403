// The start-up search trims the window delay code by successive approximation from 6'b100000, one
// decision per row, and holds cal high meanwhile. On each new comparator strobe seen at a falling clk
// edge it clears the trial bit when cmp is high (gain above target) and sets the next lower bit.
// Strobes that come fewer than seven rising clk edges after the release are ignored, so a release off
// the row start cannot decide on a part row. The first decision comes from a whole row run with cal high
// as long as a reset asserted during normal rows lasts two rows, which the sensor's timing must ensure.

module cal_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       strobe,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       cal,
    output logic       done,
    output logic       rnd
);

    localparam logic [2:0] SettleEdges = 3'd7;

    logic [2:0] edges;
    logic       armed;
    logic       strobe_seen;
    logic       decide;
    logic [5:0] trial;

    // rising edges since release, saturating
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges <= '0;
        end else if (!armed) begin
            edges <= edges + 3'd1;
        end
    end

    assign armed = (edges == SettleEdges);

    // strobe level at the falling clk edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            strobe_seen <= 1'b0;
        end else begin
            strobe_seen <= strobe;
        end
    end

    assign decide = strobe && !strobe_seen && armed && !done;

    // successive approximation
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= 6'b100000;
            trial <= 6'b100000;
            done  <= 1'b0;
        end else if (decide) begin
            code  <= (cmp ? code & ~trial : code) | (trial >> 1);
            trial <= trial >> 1;
            done  <= trial[0];
        end
    end

    assign cal = !done;
    assign rnd = done;

endmodule
