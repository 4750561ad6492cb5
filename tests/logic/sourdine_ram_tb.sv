`timescale 1ns / 1ps

module sourdine_ram_tb;

    localparam real HALF_PERIOD = 5.0;
    localparam int RANDOM_CYCLES = 6000;
    localparam int SHOWN_FAILURES = 10;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] din = '0;
    logic [2:0]  trim = 3'd1;
    logic [15:0] dout;

    integer seed = 1867;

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

    int checks = 0;
    int failures = 0;
    int reads = 0;
    int writes = 0;
    int idles = 0;

    task automatic check(input string where);
        if (dout_known) begin
            checks++;
            if (dout !== expected_dout) begin
                failures++;
                if (failures <= SHOWN_FAILURES)
                    $display("mismatch at %0.2f ns, %s: dout %h, expected %h", $realtime, where,
                             dout, expected_dout);
            end
        end
    endtask

    // Inputs change on the falling edge, half a period from either rising edge. dout is checked
    // before the change and again 1 ns before the next edge, so that it must hold through both.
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
        if (enable && !write) begin
            expected_dout = expected[word];
            dout_known = known[word];
            reads++;
        end else if (enable && write) begin
            expected[word] = value;
            known[word] = 1'b1;
            writes++;
        end else begin
            idles++;
        end
    endtask

    task automatic read(input logic [3:0] word);
        cycle(1'b1, 1'b0, word, 16'($random(seed)));
    endtask

    task automatic write(input logic [3:0] word, input logic [15:0] value);
        cycle(1'b1, 1'b1, word, value);
    endtask

    // an idle cycle with ce low and every other input moving
    task automatic idle();
        cycle(1'b0, 1'($random(seed)), 4'($random(seed)), 16'($random(seed)));
    endtask

    // March C- over the 16 words, zero and one being the two data backgrounds
    task automatic march(input logic [15:0] zero, input logic [15:0] one);
        for (int i = 0; i < 16; i++)
            write(i, zero);
        for (int i = 0; i < 16; i++) begin
            read(i);
            write(i, one);
        end
        for (int i = 0; i < 16; i++) begin
            read(i);
            write(i, zero);
        end
        for (int i = 15; i >= 0; i--) begin
            read(i);
            write(i, one);
        end
        for (int i = 15; i >= 0; i--) begin
            read(i);
            write(i, zero);
        end
        for (int i = 0; i < 16; i++)
            read(i);
    endtask

    // Half of the accesses reuse the last word, so that reads follow writes of the same word and
    // repeat on it.
    task automatic random_cycles(input int count);
        logic [3:0] word = 4'd0;
        int choice;
        for (int n = 0; n < count; n++) begin
            choice = $unsigned($random(seed)) % 8;
            if ($unsigned($random(seed)) % 2)
                word = 4'($random(seed));
            if (choice < 3)
                read(word);
            else if (choice < 6)
                write(word, 16'($random(seed)));
            else
                idle();
        end
    endtask

    initial begin
        for (int i = 0; i < 16; i++)
            known[i] = 1'b0;
        expected_dout = '0;
        dout_known = 1'b1;

        // reset from power-up across the first edge
        #0.2 rst_n = 1'b0;
        #13.0 rst_n = 1'b1;

        for (int i = 0; i < 4; i++)
            idle();
        march(16'h0000, 16'hffff);
        march(16'h5555, 16'haaaa);
        random_cycles(RANDOM_CYCLES);
        for (int i = 0; i < 16; i++)
            read(i);
        idle();
        idle();

        $display("reads = %0d", reads);
        $display("writes = %0d", writes);
        $display("idles = %0d", idles);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a hung stimulus ends the run without its summary
    initial begin
        #1ms;
        $fatal(1, "no summary after 1 ms of simulated time");
    end

endmodule
