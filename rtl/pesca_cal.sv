`timescale 1ns / 1ps

module pesca_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        data,
    input  logic        div,
    input  logic [1:0]  win,
    input  logic [11:0] target,
    output logic        tx_data,
    output logic        tx_drive,
    output logic [5:0]  code,
    output logic        busy,
    output logic        done
);

    typedef enum logic [2:0] {
        START,
        SETTLE,
        WINDOW,
        DRAIN,
        DECIDE,
        FINISH,
        HOLD
    } state_t;

    logic        reset_n;
    logic [1:0]  clk_reset_sync;
    logic [1:0]  div_reset_sync;
    logic        clk_reset_n;
    logic        div_reset_n;

    state_t      state;
    logic [7:0]  timer;
    logic [7:0]  window_last;
    logic [5:0]  probe;
    logic        gate;
    logic [1:0]  gate_return;
    logic        gate_return_last;
    logic        counted;
    logic [11:0] window_count;
    logic        decide;
    logic        keep;

    logic        any_kept;
    logic        any_cleared;
    logic [11:0] kept_count;
    logic [11:0] cleared_count;
    logic        upper_nearer;

    logic [1:0]  gate_sync;
    logic        gate_last;
    logic [11:0] count;

    // The oscillator runs through the search so that the prescaler counts, and the
    // driver stays quiet until done, so the loop never radiates a trial code.
    assign tx_data = data | ~done;
    assign tx_drive = data & done;

    // reset release per clock domain
    assign reset_n = rst_n & en;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            clk_reset_sync <= 2'b00;
        else
            clk_reset_sync <= {clk_reset_sync[0], 1'b1};

    assign clk_reset_n = clk_reset_sync[1];

    always_ff @(posedge div or negedge reset_n)
        if (!reset_n)
            div_reset_sync <= 2'b00;
        else
            div_reset_sync <= {div_reset_sync[0], 1'b1};

    assign div_reset_n = div_reset_sync[1];

    // edge counter
    always_ff @(posedge div or negedge div_reset_n)
        if (!div_reset_n) begin
            gate_sync <= 2'b00;
            gate_last <= 1'b0;
            count     <= '0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            gate_last <= gate_sync[1];
            if (gate_sync[1])
                count <= gate_last ? count + 12'd1 : 12'd1;
        end

    // gate return
    always_ff @(posedge clk or negedge clk_reset_n)
        if (!clk_reset_n) begin
            gate_return      <= 2'b00;
            gate_return_last <= 1'b0;
        end else begin
            gate_return      <= {gate_return[0], gate_sync[1]};
            gate_return_last <= gate_return[1];
        end

    // A window counts only when its open gate was seen to come back, because
    // without div edges the counter is never restarted and holds an old count.
    always_ff @(posedge clk or negedge clk_reset_n)
        if (!clk_reset_n)
            counted <= 1'b0;
        else if (state == SETTLE)
            counted <= 1'b0;
        else if (state == WINDOW && gate_return[1] && !gate_return_last)
            counted <= 1'b1;

    // A closed gate that has not come back by the decision may still be counting,
    // so that count reads as 0 too.
    assign window_count = counted && !gate_return[1] ? count : 12'd0;

    // window length
    always_comb
        case (win)
            2'd0:    window_last = 8'd255;
            2'd1:    window_last = 8'd127;
            2'd2:    window_last = 8'd31;
            default: window_last = 8'd7;
        endcase

    // decision
    assign decide = state == DECIDE;
    assign keep = window_count > target;
    assign upper_nearer = {1'b0, kept_count} + {1'b0, cleared_count} > {target, 1'b0};

    // neighbour counts
    always_ff @(posedge clk or negedge clk_reset_n)
        if (!clk_reset_n) begin
            any_kept      <= 1'b0;
            any_cleared   <= 1'b0;
            kept_count    <= '0;
            cleared_count <= '0;
        end else if (state == START) begin
            any_kept      <= 1'b0;
            any_cleared   <= 1'b0;
            kept_count    <= '0;
            cleared_count <= '0;
        end else if (decide) begin
            if (keep) begin
                any_kept   <= 1'b1;
                kept_count <= window_count;
            end else begin
                any_cleared   <= 1'b1;
                cleared_count <= window_count;
            end
        end

    // search sequence
    always_ff @(posedge clk or negedge clk_reset_n)
        if (!clk_reset_n) begin
            state <= START;
            timer <= '0;
            probe <= '0;
            code  <= '0;
            gate  <= 1'b0;
            busy  <= 1'b0;
            done  <= 1'b0;
        end else begin
            case (state)
                START: begin
                    busy  <= 1'b1;
                    probe <= 6'b100000;
                    code  <= 6'b100000;
                    timer <= 8'd1;
                    state <= SETTLE;
                end

                SETTLE:
                    if (timer == 8'd0) begin
                        gate  <= 1'b1;
                        timer <= window_last;
                        state <= WINDOW;
                    end else begin
                        timer <= timer - 8'd1;
                    end

                WINDOW:
                    if (timer == 8'd0) begin
                        gate  <= 1'b0;
                        timer <= 8'd2;
                        state <= DRAIN;
                    end else begin
                        timer <= timer - 8'd1;
                    end

                // The drain lasts three cycles, which a running div needs to bring the
                // closed gate back, so a step is 262 cycles with div running or stopped.
                DRAIN:
                    if (timer == 8'd0)
                        state <= DECIDE;
                    else
                        timer <= timer - 8'd1;

                DECIDE: begin
                    code  <= (keep ? code : code & ~probe) | (probe >> 1);
                    probe <= probe >> 1;
                    timer <= 8'd1;
                    if (probe[0])
                        state <= FINISH;
                    else
                        state <= SETTLE;
                end

                FINISH: begin
                    if (any_kept && any_cleared && upper_nearer)
                        code <= code + 6'd1;
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    state <= HOLD;
                end

                default: ;
            endcase
        end

endmodule
