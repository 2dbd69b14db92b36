// Fuse read sequencer

`timescale 1ns / 1ps

module fuse_seq #(
    parameter int ENABLE_WAIT = 8,
    parameter int SELECT_WAIT = 3,
    parameter int STEP_WAIT = 8,
    parameter int BLEED_HOLD = 48,
    parameter int READY_WAIT = 176
) (
    input  logic       clk,
    input  logic       por_n,
    input  logic       comp,
    input  logic       pgood,
    input  logic       trim_ovr_en,
    input  logic [4:0] trim_ovr,
    output logic       sense_en,
    output logic [4:0] sel,
    output logic [4:0] trim,
    output logic       bleed,
    output logic       ready
);

    typedef enum logic [2:0] {
        IDLE,
        ENABLE,
        SCAN,
        STEP,
        SETTLE,
        DONE
    } state_t;

    state_t state;
    logic [1:0] reset_sync;
    logic [1:0] pgood_sync;
    logic [7:0] count;
    logic [2:0] bit_index;
    logic [4:0] fuse_word;
    logic [4:0] ovr_word;
    logic       ovr_en;
    logic [4:0] target;
    logic       at_target;
    logic       step_up;
    logic       ready_q;

    // synchronise reset release
    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    wire run_n = reset_sync[1];

    // synchronise the analog power-good
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) pgood_sync <= 2'b00;
        else pgood_sync <= {pgood_sync[0], pgood};
    end

    wire power_good = pgood_sync[1];

    // register the static override pins
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            ovr_en   <= 1'b0;
            ovr_word <= 5'b00000;
        end else begin
            ovr_en   <= trim_ovr_en;
            ovr_word <= trim_ovr;
        end
    end

    assign target    = ovr_en ? ovr_word : fuse_word;
    assign at_target = (trim == target);
    assign step_up   = $signed(target) > $signed(trim);

    // READY drops with PGOOD at once, ahead of the synchroniser
    assign ready = ready_q & pgood;

    // read, latch, step and release
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state     <= IDLE;
            count     <= '0;
            bit_index <= '0;
            fuse_word <= 5'b00000;
            trim      <= 5'b00000;
            sense_en  <= 1'b0;
            sel       <= 5'b00000;
            bleed     <= 1'b0;
            ready_q   <= 1'b0;
        end else if (!power_good) begin
            // Keep the trim word through a PGOOD loss: only POR_N returns it to mid-scale,
            // because a jump of up to 16 codes at once would move VINT by 9%.
            state     <= IDLE;
            count     <= '0;
            bit_index <= '0;
            fuse_word <= 5'b00000;
            sense_en  <= 1'b0;
            sel       <= 5'b00000;
            bleed     <= 1'b0;
            ready_q   <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    sense_en <= 1'b1;
                    bleed    <= 1'b1;
                    count    <= '0;
                    state    <= ENABLE;
                end

                ENABLE: begin
                    if (count == 8'(ENABLE_WAIT - 1)) begin
                        count     <= '0;
                        bit_index <= '0;
                        sel       <= 5'b00001;
                        state     <= SCAN;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SCAN: begin
                    if (count == 8'(SELECT_WAIT)) begin
                        fuse_word[bit_index] <= comp;
                        count <= '0;
                        if (bit_index == 3'd4) begin
                            sel      <= 5'b00000;
                            sense_en <= 1'b0;
                            state    <= STEP;
                        end else begin
                            bit_index <= bit_index + 1'b1;
                            sel       <= sel << 1;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // move one code every STEP_WAIT cycles
                STEP: begin
                    if (at_target) begin
                        count <= '0;
                        state <= SETTLE;
                    end else if (count == 8'(STEP_WAIT - 1)) begin
                        count <= '0;
                        trim  <= step_up ? trim + 1'b1 : trim - 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // Hold the bleed a while after the last step, because at no load and -40 C
                // VINT still lags the word by about 1% when the word arrives. READY then
                // waits for the unloaded loop, which takes its last millivolt slowly.
                SETTLE: begin
                    if (count == 8'(BLEED_HOLD - 1)) begin
                        bleed <= 1'b0;
                    end

                    if (!at_target) begin
                        count <= '0;
                        state <= STEP;
                    end else if (count == 8'(READY_WAIT - 1)) begin
                        ready_q <= 1'b1;
                        state   <= DONE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // Keep following the override so that a trim search can step it
                DONE: begin
                    if (!at_target) begin
                        count   <= '0;
                        ready_q <= 1'b0;
                        state   <= STEP;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
