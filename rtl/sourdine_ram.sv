module sourdine_ram (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic [2:0]  trim,
    output logic [15:0] dout
);

    logic        rd;
    logic        wr;
    logic [3:0]  a;
    logic [15:0] d;

    logic [15:0] words [0:15];
    logic [15:0] held;

    // interface registers
    sourdine_ctrl ctrl (
        .clk   (clk),
        .rst_n (rst_n),
        .ce    (ce),
        .we    (we),
        .addr  (addr),
        .din   (din),
        .rd    (rd),
        .wr    (wr),
        .a     (a),
        .d     (d)
    );

    // array
    // The model has no time, so a write is stored at the edge that ends its cycle. An unknown
    // enable or address spoils every word that the write might have reached.
    always @(posedge clk) begin
        for (int i = 0; i < 16; i++) begin
            case (wr & (a == i))
                1'b1:    words[i] <= d;
                1'b0:    ;
                default: words[i] <= 'x;
            endcase
        end
    end

    // The silicon can leave a word in any state when reset cuts its write. Without time the model
    // cannot tell a finished write from a cut one, so a reset anywhere before the edge after a
    // write spoils that word. The first reset after power-up finds the registers unknown and
    // spoils every word.
`ifndef SYNTHESIS
    always @(negedge rst_n) begin
        for (int i = 0; i < 16; i++)
            if ((wr & (a == i)) !== 1'b0)
                words[i] <= 'x;
    end
`endif

    // output latches
    // A read shows its word from its own edge and is held from the next edge on, so dout changes
    // once for each read and never on a write or an idle cycle.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            held <= '0;
        else if (rd !== 1'b0)
            held <= rd === 1'b1 ? words[a] : 'x;
    end

    always_comb begin
        case (rd)
            1'b0:    dout = held;
            1'b1:    dout = words[a];
            default: dout = 'x;
        endcase
    end

endmodule
