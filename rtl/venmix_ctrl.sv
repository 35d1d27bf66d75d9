// Power-up sequencer and gain select for the VENMIX receiver.
module venmix_ctrl #(
    parameter int BIAS_CYCLES = 16,  // BIAS_EN to RF_EN
    parameter int RF_CYCLES = 32,    // RF_EN to READY
    parameter int GAIN_CYCLES = 8    // gain change to READY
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

    typedef enum logic [1:0] {
        OFF,
        BIAS,
        SETTLE,
        ON
    } state_t;

    // EN low clears every register without a clock, so the receiver drops at once
    // and the SoC may stop CLK. Release is synchronised to CLK.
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
    logic [5:0] count;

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
                        count <= 6'(BIAS_CYCLES - 1);
                        BIAS_EN <= 1'b1;
                    end
                end

                BIAS: begin
                    if (count == 0) begin
                        state <= SETTLE;
                        count <= 6'(RF_CYCLES - 1);
                        RF_EN <= 1'b1;
                        LOW_GAIN <= gain_sync[1];
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                // A gain request while settling extends the count to the gain's settling time.
                SETTLE: begin
                    if (gain_sync[1] != LOW_GAIN) begin
                        LOW_GAIN <= gain_sync[1];
                        if (count < 6'(GAIN_CYCLES - 1)) count <= 6'(GAIN_CYCLES - 1);
                        else count <= count - 1'b1;
                    end else if (count == 0) begin
                        state <= ON;
                        READY <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                // A gain request drops READY first, so the gain only moves while READY is low.
                ON: begin
                    if (gain_sync[1] != LOW_GAIN) begin
                        state <= SETTLE;
                        READY <= 1'b0;
                        count <= 6'(GAIN_CYCLES - 1);
                    end
                end
            endcase
        end
    end

endmodule
