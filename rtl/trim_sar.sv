`timescale 1ns/1ps

// Power-up offset trim for the buffer. Each release of reset, and each rising edge
// of start, runs one 6-bit successive-approximation search in which every bit is
// tried at 1, the amplifier follows vmid for 8 cycles and compares open-loop for 40,
// and the bit is kept while cmp reports vout low. After the last bit the follower
// loop is closed and ready rises 4 cycles later. Only a search after reset waits
// out the 192-cycle hold-off, since for a repeated search the bias is already up.
// The switch first closes on a rising edge of trk that comes after ready, so the
// first sample has a whole track phase.
module trim_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       start,
    input  logic       cmp,
    input  logic       trk,
    output logic [5:0] trim,
    output logic       cal,
    output logic       fb,
    output logic       ready,
    output logic       sample
);

    // The trim DAC's reference reaches its full current 60 to 90 us after power-up, so
    // the hold-off lasts 96 us at the fastest clock (2 MHz) before the first decision.
    localparam int HoldoffCycles = 192;
    localparam int FollowCycles  = 8;
    localparam int CompareCycles = 40;
    localparam int SettleCycles  = 4;

    localparam logic [5:0] MidCode = 6'b100000;

    typedef enum logic [2:0] {
        HOLDOFF,
        FOLLOW,
        COMPARE,
        SETTLE,
        DONE
    } state_t;

    state_t     state;
    logic [7:0] count;
    logic [2:0] bit_index;
    logic       pending;

    // Reset synchroniser
    logic       enabled_n;
    logic [1:0] reset_sync;
    logic       rst_n;

    assign enabled_n = ~(en & bias_ok);

    always_ff @(posedge clk or posedge enabled_n) begin
        if (enabled_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_n = reset_sync[1];

    // Start capture
    // A start pulse can be far shorter than a clk period, so its rising edge sets
    // start_request directly. The request is cleared while its synchronised copy is
    // high. An edge in those 2 cycles is merged with the one already seen, which is
    // safe because the search that serves them both begins no earlier than the end
    // of the clear.
    logic       start_request;
    logic       start_clear;
    logic [1:0] start_sync;
    logic       start_last;
    logic       start_rise;

    assign start_clear = ~rst_n | start_sync[1];

    always_ff @(posedge start or posedge start_clear) begin
        if (start_clear)
            start_request <= 1'b0;
        else
            start_request <= 1'b1;
    end

    // Pin synchronisers
    logic [1:0] cmp_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 2'b00;
            start_last <= 1'b0;
            cmp_sync   <= 2'b00;
        end else begin
            start_sync <= {start_sync[0], start_request};
            start_last <= start_sync[1];
            cmp_sync   <= {cmp_sync[0], cmp};
        end
    end

    assign start_rise = start_sync[1] & ~start_last;

    // Search sequence
    logic start_search;

    assign start_search = (state == HOLDOFF && count == HoldoffCycles - 1)
                       || (state == SETTLE && count == SettleCycles - 1 && pending)
                       || (state == DONE && pending);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= HOLDOFF;
            count     <= '0;
            bit_index <= 3'd5;
            pending   <= 1'b1;
            trim      <= MidCode;
            cal       <= 1'b0;
            fb        <= 1'b1;
            ready     <= 1'b0;
        end else begin
            // A start edge in the cycle that begins a search stays pending.
            pending <= start_rise | (pending & ~start_search);
            count   <= count + 1'b1;

            if (start_search) begin
                state     <= FOLLOW;
                count     <= '0;
                bit_index <= 3'd5;
                trim      <= MidCode;
                cal       <= 1'b1;
                fb        <= 1'b1;
                ready     <= 1'b0;
            end else begin
                case (state)
                    HOLDOFF:
                        cal <= 1'b1;

                    FOLLOW:
                        if (count == FollowCycles - 1) begin
                            state <= COMPARE;
                            count <= '0;
                            fb    <= 1'b0;
                        end

                    COMPARE:
                        if (count == CompareCycles - 1) begin
                            trim[bit_index] <= cmp_sync[1];
                            count           <= '0;
                            fb              <= 1'b1;
                            if (bit_index == 3'd0) begin
                                state <= SETTLE;
                                cal   <= 1'b0;
                            end else begin
                                state                  <= FOLLOW;
                                bit_index              <= bit_index - 1'b1;
                                trim[bit_index - 3'd1] <= 1'b1;
                            end
                        end

                    SETTLE:
                        if (count == SettleCycles - 1) begin
                            state <= DONE;
                            ready <= 1'b1;
                        end

                    DONE:
                        count <= '0;

                    default:
                        state <= HOLDOFF;
                endcase
            end
        end
    end

    // Sampling switch
    logic armed;

    // ready low clears armed, so after every search, and not only after reset, a trk
    // phase already high as ready rises is skipped and the switch waits for the next
    // rising trk. ready is not synchronised here, so a trk edge within the flop's
    // recovery time of the rise of ready can arm the switch at once, a little late,
    // or only in the next period.
    always_ff @(posedge trk or negedge ready) begin
        if (!ready)
            armed <= 1'b0;
        else
            armed <= 1'b1;
    end

    assign sample = trk & armed;

endmodule

// d_cosim connects pins by bit position, so we give it one input vector and one
// output vector. The first node of each d_cosim list is the vector's MSB.
module trim_sar_cosim (
    input  logic [5:0] pins_in,
    output logic [9:0] pins_out
);

    trim_sar core (
        .clk     (pins_in[5]),
        .en      (pins_in[4]),
        .bias_ok (pins_in[3]),
        .start   (pins_in[2]),
        .cmp     (pins_in[1]),
        .trk     (pins_in[0]),
        .trim    (pins_out[9:4]),
        .cal     (pins_out[3]),
        .fb      (pins_out[2]),
        .ready   (pins_out[1]),
        .sample  (pins_out[0])
    );

endmodule
