`timescale 1ns / 1ps

module pesca_cal_reset_tb;

    localparam real CLOCK_NS = 31.25;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        en = 1'b1;
    logic        data = 1'b0;
    logic        div = 1'b0;
    logic [1:0]  win = 2'd0;
    logic [11:0] target = 12'd1225;
    logic        tx_data;
    logic        tx_drive;
    logic [5:0]  code;
    logic        busy;
    logic        done;

    pesca_cal cal (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .data     (data),
        .div      (div),
        .win      (win),
        .target   (target),
        .tx_data  (tx_data),
        .tx_drive (tx_drive),
        .code     (code),
        .busy     (busy),
        .done     (done)
    );

    always #(CLOCK_NS / 2.0) clk = !clk;

    int checked = 0;
    int unknown = 0;

    task automatic inspect(string name, logic value);
        checked++;
        if ($isunknown(value)) begin
            unknown++;
            $display("unknown: %s is %b", name, value);
        end
    endtask

    // Both resets fall 1 ns after time 0, because a fall from x at time 0 can come
    // before the registers wait for it.
    initial begin
        #1;
        rst_n = 1'b0;
        en = 1'b0;
        repeat (4) @(posedge clk);
        #(CLOCK_NS / 4.0);
        inspect("tx_data", tx_data);
        inspect("tx_drive", tx_drive);
        for (int index = 0; index < 6; index++)
            inspect($sformatf("code[%0d]", index), code[index]);
        inspect("busy", busy);
        inspect("done", done);
        $display("unknown_outputs = %0d", unknown);
        $display("outputs_checked = %0d", checked);
        $finish(0);
    end

endmodule
