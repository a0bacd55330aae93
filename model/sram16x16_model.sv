// ------------------------------------------------------------------
// sram16x16_model.sv   real-number model of the sram16x16 macro
// ------------------------------------------------------------------

`timescale 1ns/1ps

module sram16x16_model (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  real         VDD,
    input  real         VSS
);

    // ==============================================================
    // Figures read by benches
    // ==============================================================

    real access_ns       = 0.0;
    real underdrive_mv   = 0.0;
    real split_mv        = 0.0;
    real read_margin_mv  = 0.0;
    real write_margin_mv = 0.0;
    int  margin_failures = 0;

    // ==============================================================
    // Parameters from block simulations
    // ==============================================================
    // Stage delays follow t = k V / (V - Vt)^alpha in ns, with Vt the
    // mean of the two constant-current thresholds.

    localparam int COUNT = 33;

    string names [COUNT];
    real   values [COUNT];
    bit    found [COUNT];
    bit    loaded = 1'b0;

    real vtn, vtp;
    real clk_acc_k, clk_acc_alpha;
    real acc_wlen_k, acc_wlen_alpha;
    real wlen_wl_k, wlen_wl_alpha;
    real acc_rwl_k, acc_rwl_alpha;
    real det_sae_k, det_sae_alpha;
    real det_done_k, det_done_alpha;
    real done_acc_k, done_acc_alpha;
    real sae_q1_k, sae_q1_alpha;
    real sae_q0_k, sae_q0_alpha;
    real clamp_ratio, clamp_alpha;
    real cell_k, cell_alpha, cell_beta;
    real replica_cells, rbl_cap, bitline_cap, detector_ratio, replica_scale;
    real sense_offset;
    real flip_offset, flip_slope;

    function automatic real lookup(input string name);
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name)
                return values[i];
        $fatal(1, "sram16x16_model: no parameter named %s", name);
        return 0.0;
    endfunction

    initial begin
        string path, line, name, rest;
        real   value;
        int    file, fields, number;

        names = '{"vtn_v", "vtp_v",
                  "clk_acc_k_ns", "clk_acc_alpha", "acc_wlen_k_ns", "acc_wlen_alpha",
                  "wlen_wl_k_ns", "wlen_wl_alpha", "acc_rwl_k_ns", "acc_rwl_alpha",
                  "det_sae_k_ns", "det_sae_alpha",
                  "det_done_k_ns", "det_done_alpha", "done_acc_k_ns", "done_acc_alpha",
                  "sae_q1_k_ns", "sae_q1_alpha", "sae_q0_k_ns", "sae_q0_alpha",
                  "clamp_ratio", "clamp_alpha", "cell_k_ua", "cell_alpha", "cell_beta",
                  "replica_cells", "rbl_cap_ff", "bitline_cap_ff", "detector_ratio", "replica_scale",
                  "sense_offset_mv", "flip_offset_v", "flip_slope"};

        if (!$value$plusargs("sram_params=%s", path))
            $fatal(1, "sram16x16_model: give the parameter file as +sram_params=<path>");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sram16x16_model: cannot open parameter file %s", path);

        // name value lines, # comments
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    if (i > 0)
                        line = line.substr(0, i - 1);
                    else
                        line = "";
                    break;
                end
            rest = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0)
                continue;
            if (fields != 2)
                $fatal(1, "sram16x16_model: %s line %0d is not 'name value': %s", path, number, line);
            begin
                bit known;
                known = 1'b0;
                for (int i = 0; i < COUNT; i++)
                    if (names[i] == name) begin
                        if (found[i])
                            $fatal(1, "sram16x16_model: %s line %0d repeats %s", path, number, name);
                        values[i] = value;
                        found[i]  = 1'b1;
                        known     = 1'b1;
                    end
                if (!known)
                    $fatal(1, "sram16x16_model: %s line %0d names no parameter of the model: %s", path, number, name);
            end
        end
        $fclose(file);
        for (int i = 0; i < COUNT; i++)
            if (!found[i])
                $fatal(1, "sram16x16_model: %s gives no %s", path, names[i]);

        vtn            = lookup("vtn_v");
        vtp            = lookup("vtp_v");
        clk_acc_k      = lookup("clk_acc_k_ns");
        clk_acc_alpha  = lookup("clk_acc_alpha");
        acc_wlen_k     = lookup("acc_wlen_k_ns");
        acc_wlen_alpha = lookup("acc_wlen_alpha");
        wlen_wl_k      = lookup("wlen_wl_k_ns");
        wlen_wl_alpha  = lookup("wlen_wl_alpha");
        acc_rwl_k      = lookup("acc_rwl_k_ns");
        acc_rwl_alpha  = lookup("acc_rwl_alpha");
        det_sae_k      = lookup("det_sae_k_ns");
        det_sae_alpha  = lookup("det_sae_alpha");
        det_done_k     = lookup("det_done_k_ns");
        det_done_alpha = lookup("det_done_alpha");
        done_acc_k     = lookup("done_acc_k_ns");
        done_acc_alpha = lookup("done_acc_alpha");
        sae_q1_k       = lookup("sae_q1_k_ns");
        sae_q1_alpha   = lookup("sae_q1_alpha");
        sae_q0_k       = lookup("sae_q0_k_ns");
        sae_q0_alpha   = lookup("sae_q0_alpha");
        clamp_ratio    = lookup("clamp_ratio");
        clamp_alpha    = lookup("clamp_alpha");
        cell_k         = lookup("cell_k_ua");
        cell_alpha     = lookup("cell_alpha");
        cell_beta      = lookup("cell_beta");
        replica_cells  = lookup("replica_cells");
        rbl_cap        = lookup("rbl_cap_ff");
        bitline_cap    = lookup("bitline_cap_ff");
        detector_ratio = lookup("detector_ratio");
        replica_scale  = lookup("replica_scale");
        sense_offset   = lookup("sense_offset_mv");
        flip_offset    = lookup("flip_offset_v");
        flip_slope     = lookup("flip_slope");

        if (vtn <= 0.0 || vtp <= 0.0 || replica_cells < 1.0 || rbl_cap <= 0.0 || bitline_cap <= 0.0
            || cell_k <= 0.0 || clamp_ratio <= 0.0 || replica_scale <= 0.0
            || detector_ratio <= 0.0 || detector_ratio >= 1.0)
            $fatal(1, "sram16x16_model: %s holds a threshold, count, capacitance, current or ratio out of range", path);
        loaded = 1'b1;
        update_figures();
    end

    // ==============================================================
    // Equations
    // ==============================================================

    // Below this headroom over the threshold a stage is taken as stopped.
    localparam real STALLED   = 1.0e6;
    localparam real HEADROOM  = 0.02;

    function automatic real supply();
        return VDD - VSS;
    endfunction

    function automatic real stage(input real k, input real alpha);
        real headroom;
        headroom = supply() - (vtn + vtp) / 2.0;
        if (headroom < HEADROOM)
            return STALLED;
        return k * supply() / (headroom ** alpha);
    endfunction

    // The clamp's saturation current against the driver PMOS in triode:
    // ud = ratio (V - ud - Vtp)^alpha / (V - Vtp), solved by bisection
    // because the fixed-point form diverges for a strong clamp.
    function automatic real underdrive(input real vdd);
        real low, high, middle, residue;
        if (vdd - vtp < HEADROOM)
            return vdd;
        low  = 0.0;
        high = vdd - vtp;
        for (int i = 0; i < 60; i++) begin
            middle  = (low + high) / 2.0;
            residue = middle - clamp_ratio * ((vdd - middle - vtp) ** clamp_alpha) / (vdd - vtp);
            if (residue > 0.0)
                high = middle;
            else
                low = middle;
        end
        return (low + high) / 2.0;
    endfunction

    // read current of one cell in uA: the access device's overdrive, and
    // the pull-down's with VDD on its gate
    function automatic real cell_current(input real word_line);
        if (word_line - vtn <= 0.0 || supply() - vtn <= 0.0)
            return 0.0;
        return cell_k * ((word_line - vtn) ** cell_alpha) * ((supply() - vtn) ** cell_beta);
    endfunction

    // RWL at 50 % to the detector: k replica cells take RBL from VDD to
    // the detector's threshold (fF V / uA = ns)
    function automatic real replica_ns(input real vdd, input real current);
        if (current <= 0.0)
            return STALLED;
        return replica_scale * rbl_cap * vdd * (1.0 - detector_ratio) / (replica_cells * current);
    endfunction

    // data word line at 50 % to SAE, negative when SAE comes first
    function automatic real word_line_open_ns(input real vdd, input real current);
        return stage(acc_rwl_k, acc_rwl_alpha) + replica_ns(vdd, current) + stage(det_sae_k, det_sae_alpha)
               - stage(acc_wlen_k, acc_wlen_alpha) - stage(wlen_wl_k, wlen_wl_alpha);
    endfunction

    // One cell discharges the bitline for as long as the data word line
    // has been up at SAE (uA ns / fF = V). The bitline stops at VSS.
    function automatic real split_at_sae(input real vdd, input real current);
        real split;
        split = current * word_line_open_ns(vdd, current) / bitline_cap;
        split = split < 0.0 ? 0.0 : split;
        return 1000.0 * (split < vdd ? split : vdd);
    endfunction

    task automatic update_figures();
        real vdd, level, current;
        if (!loaded)
            return;
        vdd     = supply();
        level   = vdd - underdrive(vdd);
        current = cell_current(level);
        underdrive_mv   = 1000.0 * (vdd - level);
        split_mv        = current > 0.0 ? split_at_sae(vdd, current) : 0.0;
        read_margin_mv  = current > 0.0 ? split_mv - (sense_offset < 0 ? -sense_offset : sense_offset)
                                        : -1000.0 * vdd;
        write_margin_mv = 1000.0 * (vdd - (flip_offset + flip_slope * vdd));
    endtask

    always @(VDD or VSS)
        update_figures();

    // ==============================================================
    // Control
    // ==============================================================

    logic [3:0]  a_q;
    logic [15:0] d_q;
    logic        weq, rd, acc;
    logic        done = 1'b0;
    logic        wlen;

    sram_ctrl control (
        .clk   (CLK),
        .rst_n (RST_N),
        .ce    (CE),
        .we    (WE),
        .a     (A),
        .d     (D),
        .done  (done),
        .wlen  (wlen),
        .a_q   (a_q),
        .d_q   (d_q),
        .we_q  (weq),
        .rd    (rd),
        .acc   (acc)
    );

    // ACC as the flop drives it: set from the clock, cleared by DONE
    logic acc_pin = 1'b0;

    always @(acc)
        if (acc === 1'b1)
            acc_pin <= #(stage(clk_acc_k, clk_acc_alpha)) 1'b1;
        else
            acc_pin <= #(stage(done_acc_k, done_acc_alpha)) 1'b0;

    // ==============================================================
    // Replica timing
    // ==============================================================

    // WLEN, delayed ACC; RST_N enters after the delay
    logic acc_delayed = 1'b0;

    always @(acc_pin)
        acc_delayed <= #(stage(acc_wlen_k, acc_wlen_alpha)) acc_pin;

    assign wlen = acc_delayed & RST_N;

    // selected word line at 50 %
    logic word_line = 1'b0;

    always @(wlen)
        word_line <= #(stage(wlen_wl_k, wlen_wl_alpha)) wlen;

    // row taken as the word line rises
    logic        bitlines_valid = 1'b0;
    logic        read_bad = 1'b0;
    logic [3:0]  read_row;
    int          access_id = 0;
    realtime     clock_edge = 0.0;

    always @(posedge CLK)
        clock_edge = $realtime;

    always @(word_line) begin
        access_id++;
        if (word_line && rd === 1'b1) begin
            read_row       = a_q;
            bitlines_valid = 1'b1;
            update_figures();
            read_bad = read_margin_mv <= 0.0;
            if (read_bad)
                margin_failures++;
        end
        if (!word_line)
            bitlines_valid = 1'b0;
    end

    // RWL starts from ACC ahead of WLEN, so the detector can trip before
    // the data word line is up. The timer runs from ACC and is dropped
    // only when ACC falls.
    logic detected = 1'b0;
    int   read_id = 0;
    int   replica_fired = -1;

    always @(acc_pin) begin
        read_id++;
        if (acc_pin && rd === 1'b1) begin
            real vdd, current;
            vdd     = supply();
            current = cell_current(vdd - underdrive(vdd));
            if (current > 0.0)
                replica_fired <= #(stage(acc_rwl_k, acc_rwl_alpha) + replica_ns(vdd, current)) read_id;
        end
        if (!acc_pin)
            detected = 1'b0;
    end

    always @(replica_fired)
        if (replica_fired == read_id && acc_pin && rd === 1'b1)
            detected = 1'b1;

    // DONE: RBL detected, RD and ACC in a read; CLK low, WEQ and ACC in a write
    logic read_done, write_done;

    assign read_done  = detected & rd & acc_pin;
    assign write_done = ~CLK & weq & acc_pin;

    always @(read_done or write_done)
        done <= #(stage(det_done_k, det_done_alpha)) read_done | write_done;

    // SAE latch: set by the read done, held while CLK is high
    logic sae_latch = 1'b0;
    logic sae = 1'b0;

    always @(read_done or CLK)
        if (read_done === 1'b1)
            sae_latch = 1'b1;
        else if (CLK === 1'b0)
            sae_latch = 1'b0;

    always @(sae_latch)
        sae <= #(sae_latch ? stage(det_sae_k, det_sae_alpha) : 0.0) sae_latch;

    // ==============================================================
    // Array
    // ==============================================================

    logic [15:0] memory [16];

    // write drivers act while the word line is up in a write
    int written_id = -1;

    always @(word_line or weq or a_q or d_q)
        if (word_line && weq === 1'b1 && RST_N === 1'b1) begin
            update_figures();
            if (write_margin_mv > 0.0) begin
                memory[a_q] = d_q;
            end else begin
                memory[a_q] = 'x;
                if (written_id != access_id)
                    margin_failures++;
            end
            written_id = access_id;
        end

    // ==============================================================
    // Sense amplifiers and output latches
    // ==============================================================

    logic [15:0] q_latch;

    always @(posedge sae) begin
        logic [15:0] word;
        real rise_ns, fall_ns, slowest;
        word    = (bitlines_valid && !read_bad) ? memory[read_row] : 'x;
        rise_ns = stage(sae_q1_k, sae_q1_alpha);
        fall_ns = stage(sae_q0_k, sae_q0_alpha);
        slowest = 0.0;
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            real delay;
            delay   = word[bit_index] === 1'b1 ? rise_ns : fall_ns;
            delay   = word[bit_index] === 1'bx ? (rise_ns > fall_ns ? rise_ns : fall_ns) : delay;
            slowest = delay > slowest ? delay : slowest;
            q_latch[bit_index] <= #(delay) word[bit_index];
        end
        access_ns = $realtime + slowest - clock_edge;
    end

    // the set-reset latches are cleared by RST_N
    always begin
        wait (RST_N === 1'b0);
        q_latch = '0;
        wait (RST_N !== 1'b0);
    end

    assign Q = RST_N === 1'b0 ? '0 : q_latch;

endmodule
