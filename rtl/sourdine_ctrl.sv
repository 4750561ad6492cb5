module sourdine_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic        rd,
    output logic        wr,
    output logic [3:0]  a,
    output logic [15:0] d
);

    // the address stays on the free clock, because a clock gate would delay the read path
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rd <= 1'b0;
            wr <= 1'b0;
            a  <= '0;
        end else begin
            rd <= ce & ~we;
            wr <= ce & we;
            a  <= addr;
        end
    end

    // write data only on a write; synthesis turns the enable into a clock gate

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d <= '0;
        end else if (ce & we) begin
            d <= din;
        end
    end

endmodule
