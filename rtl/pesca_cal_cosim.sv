`timescale 1ns / 1ps

// d_cosim maps the first pin of a vector to its most significant bit, so the
// pins are listed in this order:
//   inputs:  clk rst_n en data div win[1:0] target[11:0]
//   outputs: tx_data tx_drive code[5:0] busy done gate decide step[2:0] step_count[11:0]
// step counts the decisions since reset and step_count is the count that the
// latest decision read.
module pesca_cal_cosim (
    input  wire  [18:0] inputs,
    output logic [26:0] outputs
);

    logic        tx_data;
    logic        tx_drive;
    logic [5:0]  code;
    logic        busy;
    logic        done;
    logic [2:0]  step;
    logic [11:0] step_count;

    pesca_cal cal (
        .clk      (inputs[18]),
        .rst_n    (inputs[17]),
        .en       (inputs[16]),
        .data     (inputs[15]),
        .div      (inputs[14]),
        .win      (inputs[13:12]),
        .target   (inputs[11:0]),
        .tx_data  (tx_data),
        .tx_drive (tx_drive),
        .code     (code),
        .busy     (busy),
        .done     (done)
    );

    // decision record
    always_ff @(posedge inputs[18] or negedge cal.clk_reset_n)
        if (!cal.clk_reset_n) begin
            step       <= '0;
            step_count <= '0;
        end else if (cal.decide) begin
            step       <= step + 3'd1;
            step_count <= cal.window_count;
        end

    assign outputs = {tx_data, tx_drive, code, busy, done, cal.gate, cal.decide, step, step_count};

endmodule
