`timescale 1ns / 1fs

module pesca_tx_model_tb;

    logic       en = 1'b0;
    logic       data = 1'b0;
    logic       drive = 1'b0;
    logic [5:0] code = 6'd0;
    logic       div;
    real        carrier_hz;
    real        envelope_v;
    real        loop_a;

    pesca_tx_model model (
        .en         (en),
        .data       (data),
        .drive      (drive),
        .code       (code),
        .div        (div),
        .carrier_hz (carrier_hz),
        .envelope_v (envelope_v),
        .loop_a     (loop_a)
    );

    // div edges

    real rises [$];
    int  rise_count = 0;

    always @(posedge div) begin
        rises.push_back($realtime);
        rise_count++;
    end

    task automatic show(string name, real value);
        $display("%s = %.9e", name, value);
    endtask

    initial begin
        real rise;
        real fall;
        int count;

        wait (model.loaded === 1'b1);
        show("f_c0_hz", model.carrier_at(6'd0));
        show("f_c63_hz", model.carrier_at(6'd63));
        show("f_c0_quiet_hz", carrier_hz);
        code = 6'd63;
        #1;
        show("f_c63_quiet_hz", carrier_hz);
        code = 6'd0;

        // start-up at code 0
        #99;
        en = 1'b1;
        data = 1'b1;
        drive = 1'b1;
        rise = $realtime;
        #1;
        show("envelope_early_v", envelope_v);
        #(model.delay_s * 1e9 - 1.0 + model.growth_s * 1e9
            * $ln(model.amplitude_v / model.imbalance_v - 1.0));
        show("envelope_middle_v", envelope_v);
        show("loop_middle_a", loop_a);
        wait (rise_count > 0);
        show("first_rise_ns", rises[0] - rise);
        #200;
        show("envelope_settled_v", envelope_v);
        show("loop_c0_a", loop_a);
        show("f_c0_driven_hz", carrier_hz);

        // period and phase over 1000 div periods
        count = rise_count;
        wait (rise_count == count + 1001);
        show("period_c0_ns", (rises[count + 1000] - rises[count]) / 1000.0);
        show("phase_c0_ns", rises[count + 1000] - rises[count] - 1000.0 * 16e9 / carrier_hz);

        // code change between two div edges
        @(posedge div);
        #1;
        code = 6'd5;
        #0;
        count = rise_count;
        wait (rise_count == count + 101);
        show("period_c5_ns", (rises[count + 100] - rises[count]) / 100.0);
        show("f_c5_hz", carrier_hz);
        show("loop_c5_a", loop_a);

        // driver quiet with the oscillator keyed, from between two div edges
        @(posedge div);
        #1;
        drive = 1'b0;
        #1;
        show("loop_quiet_a", loop_a);
        show("envelope_quiet_v", envelope_v);
        show("f_c5_quiet_hz", carrier_hz);
        count = rise_count;
        wait (rise_count == count + 101);
        show("period_c5_quiet_ns", (rises[count + 100] - rises[count]) / 100.0);
        drive = 1'b1;
        #1;
        show("loop_driven_a", loop_a);
        show("f_c5_driven_hz", carrier_hz);

        // decay after data falls, with div high
        @(posedge div);
        #0.1;
        data = 1'b0;
        fall = $realtime;
        #(model.decay_s * 1e9 * $ln(2.0));
        show("envelope_decayed_v", envelope_v);
        @(negedge div);
        show("div_stop_ns", $realtime - fall);
        count = rise_count;
        #100;
        show("rises_after_decay", rise_count - count);

        // en falling stops div at once
        data = 1'b1;
        #100;
        @(posedge div);
        #0.5;
        en = 1'b0;
        #0.001;
        show("div_after_disable", div);
        count = rise_count;
        #100;
        show("rises_after_disable", rise_count - count);
        $finish(0);
    end

endmodule
