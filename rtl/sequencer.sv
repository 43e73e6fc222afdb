module sequencer (
    input  logic       clk_fs,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       data_up,
    input  logic       data_dn,
    output logic       up,
    output logic       dn
);

    localparam logic [1:0] MODE_DATA = 2'b00;
    localparam logic [1:0] MODE_ZERO = 2'b01;
    localparam logic [1:0] MODE_TONE = 2'b10;
    localparam logic [1:0] MODE_HALF = 2'b11;

    // reset: asynchronous assert, synchronous release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk_fs or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // mode pins are static but asynchronous to clk_fs
    logic [1:0] mode_meta;
    logic [1:0] mode_sync;

    always_ff @(posedge clk_fs or negedge reset_n)
        if (!reset_n) begin
            mode_meta <= MODE_ZERO;
            mode_sync <= MODE_ZERO;
        end else begin
            mode_meta <= mode;
            mode_sync <= mode_meta;
        end

    // one-hot ring over the eight-sample pattern period
    logic [7:0] ring;

    always_ff @(posedge clk_fs or negedge reset_n)
        if (!reset_n) ring <= 8'b0000_0001;
        else          ring <= {ring[6:0], ring[7]};

    // next code
    logic up_next;
    logic dn_next;

    always_comb begin
        unique case (mode_sync)
            MODE_DATA: begin
                up_next = data_up & ~data_dn;
                dn_next = data_dn & ~data_up;
            end
            MODE_TONE: begin
                up_next = ring[0] | ring[4];
                dn_next = ring[2] | ring[6];
            end
            MODE_HALF: begin
                up_next = ring[0];
                dn_next = ring[2];
            end
            default: begin
                up_next = 1'b0;
                dn_next = 1'b0;
            end
        endcase
    end

    always_ff @(posedge clk_fs or negedge reset_n)
        if (!reset_n) begin
            up <= 1'b0;
            dn <= 1'b0;
        end else begin
            up <= up_next;
            dn <= dn_next;
        end

endmodule
