`timescale 1ns / 1fs

module pesca_tx_model (
    input  logic       en,
    input  logic       data,
    input  logic       drive,
    input  logic [5:0] code,
    output logic       div,
    output real        carrier_hz,
    output real        envelope_v,
    output real        loop_a
);

    localparam real PI = 3.14159265358979323846;
    localparam int BITS = 6;
    localparam int FIRST_BIT = 12;
    localparam int PARAMETERS = FIRST_BIT + 2 * BITS;

    // steps of the real outputs while the envelope moves, and where it counts as settled
    localparam real SAMPLE_S = 10e-12;
    localparam real SETTLED = 1e-9;

    // Every wake-up is rounded up to the next femtosecond, so a time that is due
    // may read up to this much early.
    localparam real INSTANT_S = 0.5e-15;

    // parameters
    real inductance_h;
    real resistance_ohm;
    real capacitance_f;
    real bit_f [BITS];
    real imbalance_v;
    real delay_s;
    real growth_s;
    real decay_s;
    real amplitude_v;
    real loop_0_a;
    real loop_bit_a [BITS];
    real div_level_v;
    real quiet_offset;
    real quiet_offset_slope;
    logic loaded = 1'b0;

    // envelope state
    logic key_high;
    real  key_time;
    real  fall_amplitude;

    // div level crossing
    logic above_level;
    logic level_pending;
    logic level_next;
    real  level_time;

    // prescaler
    logic running;
    real  next_edge;
    real  edge_carrier;

    // inputs seen
    logic [5:0] code_seen;
    logic       driven_seen;
    int         changes = 0;
    int         handled = 0;

    // parameter file

    function automatic string parameter_name(int index);
        case (index)
            0:  return "inductance_h";
            1:  return "resistance_ohm";
            2:  return "capacitance_f";
            3:  return "imbalance_v";
            4:  return "delay_s";
            5:  return "growth_s";
            6:  return "decay_s";
            7:  return "amplitude_v";
            8:  return "loop_a";
            9:  return "div_level_v";
            10: return "quiet_offset";
            11: return "quiet_offset_slope";
            default:
                if (index < FIRST_BIT + BITS)
                    return $sformatf("bit%0d_f", index - FIRST_BIT);
                else
                    return $sformatf("loop_bit%0d_a", index - FIRST_BIT - BITS);
        endcase
    endfunction

    function automatic int parameter_index(string name);
        for (int index = 0; index < PARAMETERS; index++)
            if (parameter_name(index) == name)
                return index;
        return -1;
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // position after an optional sign at the given position
    function automatic int after_sign(string text, int position);
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            return position + 1;
        return position;
    endfunction

    // position after the run of digits that starts at the given position
    function automatic int after_digits(string text, int position);
        while (position < text.len() && is_digit(text[position]))
            position++;
        return position;
    endfunction

    // a decimal number in SI units, such as 5.2e-09, with no unit suffix
    function automatic bit is_number(string text);
        int position = after_sign(text, 0);
        int digits = after_digits(text, position) - position;
        position += digits;
        if (position < text.len() && text[position] == ".") begin
            int fraction = after_digits(text, position + 1);
            digits += fraction - position - 1;
            position = fraction;
        end
        if (digits == 0)
            return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            int exponent = after_sign(text, position + 1);
            position = after_digits(text, exponent);
            if (position == exponent)
                return 0;
        end
        return position == text.len();
    endfunction

    function automatic string strip_comment(string line);
        for (int position = 0; position < line.len(); position++)
            if (line[position] == "#")
                return line.substr(0, position - 1);
        return line;
    endfunction

    task automatic store(int index, real value);
        case (index)
            0: inductance_h = value;
            1: resistance_ohm = value;
            2: capacitance_f = value;
            3: imbalance_v = value;
            4: delay_s = value;
            5: growth_s = value;
            6: decay_s = value;
            7: amplitude_v = value;
            8: loop_0_a = value;
            9: div_level_v = value;
            10: quiet_offset = value;
            11: quiet_offset_slope = value;
            default:
                if (index < FIRST_BIT + BITS)
                    bit_f[index - FIRST_BIT] = value;
                else
                    loop_bit_a[index - FIRST_BIT - BITS] = value;
        endcase
    endtask

    task automatic read_parameters;
        string path;
        string line;
        string name;
        string value;
        string extra;
        int file;
        int number;
        int fields;
        int index;
        bit seen [PARAMETERS];

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "pesca_tx_model: no parameter file, give +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "pesca_tx_model: %s: cannot be opened", path);

        number = 0;
        while ($fgets(line, file)) begin
            number++;
            fields = $sscanf(strip_comment(line), "%s %s %s", name, value, extra);
            if (fields <= 0)
                continue;
            if (fields != 2)
                $fatal(1, "pesca_tx_model: %s line %0d: not a 'name value' pair", path, number);
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "pesca_tx_model: %s line %0d: unknown parameter %s", path, number, name);
            if (seen[index])
                $fatal(1, "pesca_tx_model: %s line %0d: %s is given twice", path, number, name);
            if (!is_number(value))
                $fatal(1, "pesca_tx_model: %s line %0d: %s is '%s', not a number", path, number, name,
                       value);
            seen[index] = 1'b1;
            store(index, value.atoreal());
        end
        $fclose(file);

        for (index = 0; index < PARAMETERS; index++)
            if (!seen[index])
                $fatal(1, "pesca_tx_model: %s: %s is missing", path, parameter_name(index));
    endtask

    // A model that cannot oscillate or start at some code stops here, rather than
    // giving a carrier of nan or a div that never runs.
    task automatic check_parameters;
        if (inductance_h <= 0.0 || capacitance_f <= 0.0 || resistance_ohm < 0.0)
            $fatal(1, "pesca_tx_model: inductance_h, capacitance_f and resistance_ohm must be positive");
        if (growth_s <= 0.0 || decay_s <= 0.0 || delay_s < 0.0)
            $fatal(1, "pesca_tx_model: growth_s and decay_s must be positive, delay_s not negative");
        if (imbalance_v <= 0.0 || div_level_v <= 0.0 || amplitude_v <= imbalance_v
                || amplitude_v <= div_level_v)
            $fatal(1, "pesca_tx_model: amplitude_v must exceed imbalance_v and div_level_v, both positive");
        for (int value = 0; value < 2 ** BITS; value++)
            if (capacitance_at(value) <= 0.0
                    || 1.0 / (inductance_h * capacitance_at(value)) <= (resistance_ohm / inductance_h) ** 2)
                $fatal(1, "pesca_tx_model: code %0d does not oscillate", value);
        for (int value = 0; value < 2 ** BITS; value++)
            if (1.0 + quiet_offset + quiet_offset_slope * value <= 0.0)
                $fatal(1, "pesca_tx_model: the quiet carrier of code %0d is not positive", value);
    endtask

    // tank

    function automatic real capacitance_at(logic [BITS-1:0] value);
        real total = capacitance_f;
        for (int k = 0; k < BITS; k++)
            if (value[k])
                total += bit_f[k];
        return total;
    endfunction

    function automatic real carrier_at(logic [BITS-1:0] value);
        real omega_squared;
        if (^value === 1'bx)
            return $sqrt(-1.0);
        omega_squared = 1.0 / (inductance_h * capacitance_at(value)) - (resistance_ohm / inductance_h) ** 2;
        return $sqrt(omega_squared) / (2.0 * PI);
    endfunction

    // The search runs with the driver quiet, so it sees a carrier offset from the one
    // that is sent, by a fraction that is linear in the code and fitted per corner.
    function automatic real quiet_carrier_at(logic [BITS-1:0] value);
        return carrier_at(value) * (1.0 + quiet_offset + quiet_offset_slope * value);
    endfunction

    function automatic real carrier_in(logic [BITS-1:0] value, logic driven);
        return driven ? carrier_at(value) : quiet_carrier_at(value);
    endfunction

    function automatic real loop_at(logic [BITS-1:0] value);
        real total = loop_0_a;
        if (^value === 1'bx)
            return $sqrt(-1.0);
        for (int k = 0; k < BITS; k++)
            if (value[k])
                total += loop_bit_a[k];
        return total;
    endfunction

    // envelope

    function automatic bit due(real time_s, real event_s);
        return time_s >= event_s - INSTANT_S;
    endfunction

    function automatic real envelope_at(real time_s);
        if (key_high) begin
            if (!due(time_s, key_time + delay_s))
                return 0.0;
            return amplitude_v / (1.0 + (amplitude_v / imbalance_v - 1.0)
                * $exp(-(time_s - key_time - delay_s) / growth_s));
        end
        return fall_amplitude * $exp(-(time_s - key_time) / decay_s);
    endfunction

    // end of the growth or the decay, after which the envelope is held at A or 0
    function automatic real settle_time;
        if (key_high)
            return key_time + delay_s + growth_s * $ln((amplitude_v / imbalance_v - 1.0) / SETTLED);
        if (fall_amplitude <= 0.0)
            return key_time;
        return key_time + decay_s * $ln(fall_amplitude / (SETTLED * amplitude_v));
    endfunction

    function automatic real envelope_now(real time_s);
        if (due(time_s, settle_time()))
            return key_high ? amplitude_v : 0.0;
        return envelope_at(time_s);
    endfunction

    function automatic real now;
        return $realtime * 1e-9;
    endfunction

    // input edges

    task automatic key_edge(real time_s, logic high);
        real crossing;
        fall_amplitude = high ? 0.0 : envelope_now(time_s);
        key_high = high;
        key_time = time_s;
        level_pending = 1'b0;
        above_level = 1'b0;

        if (high) begin
            crossing = time_s + delay_s;
            if (div_level_v > imbalance_v)
                crossing += growth_s * $ln((amplitude_v / imbalance_v - 1.0)
                    / (amplitude_v / div_level_v - 1.0));
            level_pending = 1'b1;
            level_next = 1'b1;
            level_time = crossing;
        end else if (fall_amplitude > div_level_v) begin
            above_level = 1'b1;
            level_pending = 1'b1;
            level_next = 1'b0;
            level_time = time_s + decay_s * $ln(fall_amplitude / div_level_v);
        end
    endtask

    // A change of the code or of the driver's key moves the carrier at once, so the
    // time left to the next div edge is rescaled to keep the phase.
    task automatic carrier_change(real time_s, logic driven);
        real carrier;
        carrier = carrier_in(code, driven);
        if (running && carrier == carrier && edge_carrier == edge_carrier)
            next_edge = time_s + (next_edge - time_s) * edge_carrier / carrier;
        edge_carrier = carrier;
    endtask

    task automatic advance(real time_s);
        logic key;
        logic driven;
        handled = changes;

        key = en === 1'b1 && data === 1'b1;
        driven = en === 1'b1 && drive === 1'b1;
        if (key !== key_high)
            key_edge(time_s, key);
        if (code !== code_seen || driven !== driven_seen)
            carrier_change(time_s, driven);
        code_seen = code;
        driven_seen = driven;

        if (level_pending && due(time_s, level_time)) begin
            above_level = level_next;
            level_pending = 1'b0;
        end

        // prescaler, started low half a period after the level is crossed
        if (en !== 1'b1 || !above_level) begin
            running = 1'b0;
            div = 1'b0;
        end else if (edge_carrier != edge_carrier) begin
            running = 1'b0;
            div = 1'bx;
        end else if (!running) begin
            running = 1'b1;
            div = 1'b0;
            next_edge = time_s + 8.0 / edge_carrier;
        end else if (due(time_s, next_edge)) begin
            div = !div;
            next_edge += 8.0 / edge_carrier;
        end

        carrier_hz = edge_carrier;
        envelope_v = envelope_now(time_s);

        // The loop rings up and down within a few ns of the driver's key, far shorter
        // than any window, so it follows the key at once.
        loop_a = driven ? loop_at(code) * envelope_v / amplitude_v : 0.0;
    endtask

    function automatic real next_wake(real time_s);
        real wake = -1.0;
        if (running)
            wake = next_edge;
        if (level_pending && (wake < 0.0 || level_time < wake))
            wake = level_time;
        if (!due(time_s, settle_time())) begin
            if (key_high && !due(time_s, key_time + delay_s))
                wake = wake < 0.0 || key_time + delay_s < wake ? key_time + delay_s : wake;
            else if (wake < 0.0 || time_s + SAMPLE_S < wake)
                wake = time_s + SAMPLE_S;
            if (settle_time() < wake)
                wake = settle_time();
        end
        return wake;
    endfunction

    always @(en or data or drive or code)
        changes++;

    initial begin
        real wake;
        read_parameters();
        check_parameters();
        key_high = 1'b0;
        key_time = 0.0;
        fall_amplitude = 0.0;
        above_level = 1'b0;
        level_pending = 1'b0;
        running = 1'b0;
        code_seen = 'x;
        driven_seen = 1'b0;
        edge_carrier = carrier_in(code, 1'b0);
        loaded = 1'b1;
        advance(now());

        // Every wake-up is an absolute time, so rounding to 1 fs never accumulates.
        forever begin
            wake = next_wake(now());
            if (wake < 0.0)
                wait (changes != handled);
            else
                fork
                    #($ceil((wake - now()) * 1e15) * 1e-6);
                    wait (changes != handled);
                join_any
            disable fork;
            advance(now());
        end
    end

endmodule
