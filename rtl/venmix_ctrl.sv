// Power-up sequencer and gain select for the VENMIX receiver.
module venmix_ctrl #(
    parameter int BIAS_CYCLES = 8,   // BIAS_EN to RF_EN, 250 ns against 45 ns of bias settling at worst
    parameter int RF_CYCLES = 24,    // RF_EN to READY, 750 ns against 427 ns of IF settling at worst
    parameter int GAIN_CYCLES = 16   // LOW_GAIN change to READY, 500 ns against 304 ns of gain settling at worst
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic GAIN_LOW,
    output logic BIAS_EN,
    output logic RF_EN,
    output logic LOW_GAIN,
    output logic READY
);

    if (BIAS_CYCLES < 1 || RF_CYCLES < 1 || GAIN_CYCLES < 1)
        $error("venmix_ctrl: every settling count must be at least one cycle");

    // COUNTER WIDTH
    localparam int LONGEST = BIAS_CYCLES > RF_CYCLES ?
        (BIAS_CYCLES > GAIN_CYCLES ? BIAS_CYCLES : GAIN_CYCLES) :
        (RF_CYCLES > GAIN_CYCLES ? RF_CYCLES : GAIN_CYCLES);
    localparam int WIDTH = LONGEST > 1 ? $clog2(LONGEST) : 1;

    localparam logic [WIDTH-1:0] BIAS_LOAD = BIAS_CYCLES - 1;
    localparam logic [WIDTH-1:0] RF_LOAD = RF_CYCLES - 1;
    localparam logic [WIDTH-1:0] GAIN_LOAD = GAIN_CYCLES - 1;

    typedef enum logic [1:0] {
        OFF,
        BIAS,
        SETTLE,
        ON
    } state_t;

    // EN or RST_N low clears every register without a clock, so the receiver drops at
    // once and the SoC may stop CLK. On release only the synchronisers' first stages
    // can see a new D value, so no other register needs the release timed.
    logic clear_n;
    assign clear_n = RST_N & EN;

    // SYNCHRONISERS
    logic [1:0] enable_sync;
    logic [1:0] gain_sync;

    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            enable_sync <= 2'b00;
            gain_sync <= 2'b00;
        end else begin
            enable_sync <= {enable_sync[0], 1'b1};
            gain_sync <= {gain_sync[0], GAIN_LOW};
        end
    end

    // SEQUENCER
    state_t state;
    logic [WIDTH-1:0] count;

    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            state <= OFF;
            count <= '0;
            BIAS_EN <= 1'b0;
            RF_EN <= 1'b0;
            LOW_GAIN <= 1'b0;
            READY <= 1'b0;
        end else begin
            case (state)
                OFF: begin
                    if (enable_sync[1]) begin
                        state <= BIAS;
                        count <= BIAS_LOAD;
                        BIAS_EN <= 1'b1;
                    end
                end

                BIAS: begin
                    if (count == 0) begin
                        state <= SETTLE;
                        count <= RF_LOAD;
                        RF_EN <= 1'b1;
                        LOW_GAIN <= gain_sync[1];
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                // A gain change holds READY low for at least GAIN_CYCLES after it, and
                // never shortens the settling that is already counting.
                SETTLE: begin
                    if (gain_sync[1] != LOW_GAIN) begin
                        LOW_GAIN <= gain_sync[1];
                        if (count <= GAIN_LOAD) count <= GAIN_LOAD;
                        else count <= count - 1'b1;
                    end else if (count == 0) begin
                        state <= ON;
                        READY <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                // A request drops READY only. The gain moves on the next cycle in SETTLE.
                ON: begin
                    if (gain_sync[1] != LOW_GAIN) begin
                        state <= SETTLE;
                        READY <= 1'b0;
                        count <= '0;
                    end
                end
            endcase
        end
    end

endmodule
