// Calibration logic testbench

`timescale 1ns / 1ps

module gemsift_cal_tb;

    localparam int COLUMNS = 16;
    localparam int MAX_GROUPS = 64;
    localparam int MAX_EDGES = 64;
    localparam int MAX_TRIALS = 256;
    // edges allowed for a search before the run is given up
    localparam int EDGE_LIMIT = 48;
    // edges watched after READY for a gated clock pulse
    localparam int QUIET_EDGES = 8;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [COLUMNS-1:0] dout = '0;
    logic cal;
    logic ready;
    logic [5*COLUMNS-1:0] trim;

    gemsift_cal dut (
        .clk(clk),
        .rst_n(rst_n),
        .dout(dout),
        .cal(cal),
        .ready(ready),
        .trim(trim)
    );

    int groups, edges, trials;
    int period_ps, release_lead_ps, unit, half_unit;
    int offset [MAX_GROUPS * COLUMNS];
    int noise [MAX_GROUPS * COLUMNS][MAX_EDGES + 1];
    int trial_group [MAX_TRIALS];
    int trial_assert_ps [MAX_TRIALS];
    int trial_hold_ps [MAX_TRIALS];

    int group = 0;
    int edge_count = 0;
    int ready_edge = 0;
    int gated_pulses = 0;
    int unknown_outputs = 0;
    bit watching = 1'b0;
    int held_wrong = 0;

    // read the stimulus written by the bench
    initial begin
        string path;
        int file, count, column, value, group_value, assert_value, hold_value;
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        count = $fscanf(file, "groups %d edges %d trials %d\n", groups, edges, trials);
        if (count != 3) $fatal(1, "bad header in %s", path);
        count = $fscanf(file, "period_ps %d release_lead_ps %d unit %d half_unit %d\n",
                        period_ps, release_lead_ps, unit, half_unit);
        if (count != 4) $fatal(1, "bad timing line in %s", path);
        if (groups > MAX_GROUPS || edges > MAX_EDGES || trials > MAX_TRIALS)
            $fatal(1, "stimulus larger than the testbench's arrays");
        for (column = 0; column < groups * COLUMNS; column++) begin
            // read through a plain variable, since Icarus cannot scan into an array word
            if ($fscanf(file, "%d", value) != 1) $fatal(1, "short column %0d", column);
            offset[column] = value;
            for (int e = 1; e <= edges; e++) begin
                if ($fscanf(file, "%d", value) != 1) $fatal(1, "short noise, column %0d", column);
                noise[column][e] = value;
            end
        end
        for (int t = 0; t < trials; t++) begin
            if ($fscanf(file, "%d %d %d", group_value, assert_value, hold_value) != 3)
                $fatal(1, "short reset trial %0d", t);
            trial_group[t] = group_value;
            trial_assert_ps[t] = assert_value;
            trial_hold_ps[t] = hold_value;
        end
        $fclose(file);
    end

    // free-running clock
    always begin
        #(period_ps / 2 * 1ps) clk = ~clk;
    end

    // count rising edges since RST_N was released
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) edge_count <= 0;
        else        edge_count <= edge_count + 1;
    end

    // amplifier model: sign of offset, trim effect and the next edge's noise draw
    always @(negedge clk) begin
        int next, column, sign_factor, residual;
        logic [4:0] code;
        next = edge_count + 1;
        for (int c = 0; c < COLUMNS; c++) begin
            column = group * COLUMNS + c;
            code = trim[5*c +: 5];
            sign_factor = code[4] ? 1 : -1;
            residual = offset[column] + sign_factor * (int'(code[3:0]) * unit - half_unit * int'(cal));
            if (next <= edges) residual += noise[column][next];
            dout[c] <= (residual < 0);
        end
        if (rst_n && ready === 1'b1 && ready_edge == 0) ready_edge = edge_count;
    end

    // gated clock pulses after READY
    always @(posedge dut.search_clock) begin
        if (ready_edge != 0) gated_pulses++;
    end

    // any X or Z on the outputs after the first reset
    always @(clk or rst_n) begin
        #1ps;
        // reduce to one bit, since $isunknown of this bus counted known values under Icarus 13
        if (watching && (^{cal, ready, trim}) === 1'bx) unknown_outputs++;
    end

    // reset values while RST_N is low
    // Only RST_N already low at the clock edge counts, to avoid a race with a reset asserted
    // in the picosecond after the edge.
    always @(clk) begin
        bit low_at_edge;
        low_at_edge = !rst_n;
        #1ps;
        if (watching && low_at_edge && !rst_n && (cal !== 1'b1 || ready !== 1'b0 || trim !== '0)) held_wrong++;
    end

    task automatic release_reset();
        @(negedge clk);
        #(release_lead_ps * 1ps);
        ready_edge = 0;
        gated_pulses = 0;
        rst_n = 1'b1;
    endtask

    // wait for READY, then watch the gated clock for a few edges
    task automatic finish_search();
        int waited;
        waited = 0;
        while (ready_edge == 0 && waited < EDGE_LIMIT) begin
            @(posedge clk);
            waited++;
        end
        repeat (QUIET_EDGES) @(posedge clk);
        @(negedge clk);
    endtask

    function automatic string codes();
        string text;
        text = "";
        for (int c = 0; c < COLUMNS; c++) text = {text, $sformatf(" %0d", trim[5*c +: 5])};
        return text;
    endfunction

    initial begin
        // assert reset once with the clock running, and watch the outputs from then on
        #(period_ps * 1ps);
        rst_n = 1'b0;
        watching = 1'b1;
        #(10 * period_ps * 1ps);

        // searches from a clean reset, a column group at a time
        for (int g = 0; g < groups; g++) begin
            group = g;
            release_reset();
            finish_search();
            $display("run %0d ready %0d gate %0d cal %0d codes%s", g, ready_edge, gated_pulses, cal, codes());
            rst_n = 1'b0;
            #(3 * period_ps * 1ps);
        end

        // resets at the bench's times after release, each followed by a whole search
        for (int t = 0; t < trials; t++) begin
            group = trial_group[t];
            held_wrong = 0;
            release_reset();
            #(trial_assert_ps[t] * 1ps);
            rst_n = 1'b0;
            #(trial_hold_ps[t] * 1ps);
            release_reset();
            finish_search();
            $display("reset %0d group %0d held %0d ready %0d gate %0d cal %0d codes%s",
                     t, group, held_wrong, ready_edge, gated_pulses, cal, codes());
        end

        $display("unknown %0d", unknown_outputs);
        $display("done");
        $finish(0);
    end

endmodule
