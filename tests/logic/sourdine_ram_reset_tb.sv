`timescale 1ns / 1ps

module sourdine_ram_reset_tb;

    localparam real HALF_PERIOD = 5.0;
    localparam int RESETS = 300;
    localparam int SETTLE_CYCLES = 4;
    localparam int SHOWN_FAILURES = 10;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] din = '0;
    logic [2:0]  trim = 3'd1;
    logic [15:0] dout;

    integer seed = 2203;

    sourdine_ram dut (
        .clk   (clk),
        .rst_n (rst_n),
        .ce    (ce),
        .we    (we),
        .addr  (addr),
        .din   (din),
        .trim  (trim),
        .dout  (dout)
    );

    // 100 MHz, first rising edge at 5 ns
    always #(HALF_PERIOD) clk = ~clk;

    // scoreboard
    logic [15:0] expected [0:15];
    logic        known [0:15];
    logic [15:0] expected_dout;
    logic        dout_known;
    int          written_word = -1;
    logic        watching = 1'b0;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int reset_reads = 0;
    int reset_writes = 0;
    int reset_idles = 0;
    int cut_writes = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("failure at %0.2f ns: %s", $realtime, message);
    endtask

    // Every output bit that is x or z counts, dout only where a value is expected, because a word
    // left by a cut write reads back unknown. The model must show such a word as x.
    task automatic check(input string where);
        logic [37:0] outputs;
        int unknown;
        if (watching) begin
            checks++;
            outputs = {dout, dut.ctrl.rd, dut.ctrl.wr, dut.ctrl.a, dut.ctrl.d};
            unknown = 0;
            for (int i = 0; i < 38; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && (i < 22 || dout_known))
                    unknown++;
            if (unknown > 0 && unknown_outputs == 0)
                $display("first unknown output at %0.2f ns, %s: dout %h, rd %b, wr %b, a %h, d %h",
                         $realtime, where, dout, dut.ctrl.rd, dut.ctrl.wr, dut.ctrl.a, dut.ctrl.d);
            unknown_outputs += unknown;
            if (dout_known && dout !== expected_dout)
                fail($sformatf("%s: dout %h, expected %h", where, dout, expected_dout));
            if (!dout_known && dout !== 16'hxxxx)
                fail($sformatf("%s: a word cut by reset reads %h in the model, not x", where, dout));
        end
    endtask

    // The assertion clears the registers and dout at once. A write whose cycle is cut leaves its
    // word unknown.
    always @(negedge rst_n) begin
        if (written_word >= 0) begin
            known[written_word] = 1'b0;
            cut_writes++;
        end
        written_word = -1;
        expected_dout = '0;
        dout_known = 1'b1;
        #0.05;
        check("just after reset");
        if ({dut.ctrl.rd, dut.ctrl.wr, dut.ctrl.a, dut.ctrl.d} !== '0)
            fail($sformatf("registers not cleared: rd %b, wr %b, a %h, d %h", dut.ctrl.rd,
                           dut.ctrl.wr, dut.ctrl.a, dut.ctrl.d));
    end

    // Inputs change on the falling edge, half a period from either rising edge. A command at an
    // edge while rst_n is low is ignored.
    task automatic cycle(input logic enable, input logic write, input logic [3:0] word,
                         input logic [15:0] value);
        @(negedge clk);
        check("mid-cycle");
        ce = enable;
        we = write;
        addr = word;
        din = value;
        #(HALF_PERIOD - 1.0);
        check("end of cycle");

        @(posedge clk);
        written_word = -1;
        if (rst_n === 1'b1 && enable && !write) begin
            expected_dout = expected[word];
            dout_known = known[word];
        end else if (rst_n === 1'b1 && enable && write) begin
            expected[word] = value;
            known[word] = 1'b1;
            written_word = word;
        end
    endtask

    // a fork in an automatic task trips an assertion of Icarus 12, so the pulse has its own process
    real  pulse_offset;
    real  pulse_width;
    event pulse;

    always @(pulse) begin
        #(pulse_offset) rst_n = 1'b0;
        #(pulse_width) rst_n = 1'b1;
    end

    task automatic random_cycle();
        cycle(1'($random(seed)), 1'($random(seed)), 4'($random(seed)), 16'($random(seed)));
    endtask

    task automatic idle();
        cycle(1'b0, 1'($random(seed)), 4'($random(seed)), 16'($random(seed)));
    endtask

    task automatic read_back();
        for (int i = 0; i < 16; i++)
            cycle(1'b1, 1'b0, i, 16'($random(seed)));
        for (int i = 0; i < 16; i++)
            if (!known[i])
                cycle(1'b1, 1'b1, i, 16'($random(seed)));
    endtask

    // Reset is asserted at an offset of 0.25 + 0.5 k ns after the edge of a read, a write or an
    // idle cycle and released 0.5 m ns later, so it never meets a clock edge or an input change.
    // Random commands run at every edge within the pulse, and no read comes for a few cycles after
    // the release, while dout must stay 0.
    task automatic reset_during(input int kind);
        real release_time;
        logic [3:0] word = 4'($random(seed));

        case (kind)
            0: begin
                cycle(1'b1, 1'b0, word, 16'($random(seed)));
                reset_reads++;
            end
            1: begin
                cycle(1'b1, 1'b1, word, 16'($random(seed)));
                reset_writes++;
            end
            default: begin
                idle();
                reset_idles++;
            end
        endcase

        pulse_offset = 0.25 + 0.5 * ($unsigned($random(seed)) % 20);
        pulse_width = 0.5 * (1 + $unsigned($random(seed)) % 50);
        release_time = $realtime + pulse_offset + pulse_width;
        -> pulse;

        while ($realtime + 2 * HALF_PERIOD < release_time)
            random_cycle();
        for (int i = 0; i < SETTLE_CYCLES; i++)
            if ($unsigned($random(seed)) % 2)
                idle();
            else
                cycle(1'b1, 1'b1, 4'($random(seed)), 16'($random(seed)));
        read_back();
    endtask

    initial begin
        for (int i = 0; i < 16; i++)
            known[i] = 1'b0;
        expected_dout = '0;
        dout_known = 1'b1;

        // power-up: rst_n is asserted before the first edge, and the array is filled before any
        // read
        #0.2 rst_n = 1'b0;
        watching = 1'b1;
        #13.25 rst_n = 1'b1;
        for (int i = 0; i < SETTLE_CYCLES; i++)
            idle();
        for (int i = 0; i < 16; i++)
            cycle(1'b1, 1'b1, i, 16'($random(seed)));
        read_back();

        for (int n = 0; n < RESETS; n++)
            reset_during(n % 3);
        idle();

        $display("resets during reads = %0d", reset_reads);
        $display("resets during writes = %0d", reset_writes);
        $display("resets while idle = %0d", reset_idles);
        $display("cut writes = %0d", cut_writes);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // a hung stimulus ends the run without its summary
    initial begin
        #1ms;
        $fatal(1, "no summary after 1 ms of simulated time");
    end

endmodule
