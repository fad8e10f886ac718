// -----------------------------------------------------------------------------
// model/tb_model.sv   Self-checking testbench of the model and trim
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_model;
    `include "vco24_params.svh"

    localparam real TARGET_HZ = 24.125e9;
    localparam real GATE_US   = 10.0;
    localparam int  CODES     = 16;

    // ---- Pins
    // the testbench drives them during reset and the table, the tester during the trim;
    // IQEN is the testbench's throughout
    logic       tester_owns = 1'b0;
    logic       bench_en, bench_diven, bench_iqen;
    logic [3:0] bench_band;
    logic [2:0] bench_itrim;
    real        bench_vtune = 0.0;
    logic       tester_en, tester_diven;
    logic [3:0] tester_band;
    logic [2:0] tester_itrim;
    real        tester_vtune;

    logic       en, diven, iqen;
    logic [3:0] band;
    logic [2:0] itrim;
    real        vtune, temperature;
    real        freq_hz, amp_v, icc_ma, iddo_ma, iq_amp_i_v, iq_amp_q_v, iq_lag_deg;
    logic       divp, divn;

    assign en    = tester_owns ? tester_en    : bench_en;
    assign diven = tester_owns ? tester_diven : bench_diven;
    assign iqen  = bench_iqen;
    assign band  = tester_owns ? tester_band  : bench_band;
    assign itrim = tester_owns ? tester_itrim : bench_itrim;
    always @(tester_owns, tester_vtune, bench_vtune) vtune = tester_owns ? tester_vtune : bench_vtune;

    vco24_model dut (
        .en(en), .diven(diven), .iqen(iqen), .band(band), .itrim(itrim), .vtune(vtune), .temperature(temperature),
        .freq_hz(freq_hz), .amp_v(amp_v), .icc_ma(icc_ma), .iddo_ma(iddo_ma), .iq_amp_i_v(iq_amp_i_v),
        .iq_amp_q_v(iq_amp_q_v), .iq_lag_deg(iq_lag_deg), .divp(divp), .divn(divn)
    );

    trim_band #(.TARGET_HZ(TARGET_HZ), .GATE_US(GATE_US), .SETTLE_US(SETTLE_US)) tester (
        .en(tester_en), .diven(tester_diven), .band(tester_band), .itrim(tester_itrim), .vtune(tester_vtune),
        .divp(divp)
    );

    // ---- Faults
    // the first fault is the reason given in the verdict
    string fault  = "";
    int    faults = 0;

    task automatic fail(input string reason);
        faults = faults + 1;
        if (faults == 1) begin
            fault = reason;
            $display("tb_model: %s", reason);
        end
    endtask

    function automatic bit is_nan(input real x);
        is_nan = x != x;
    endfunction

    function automatic real magnitude(input real x);
        magnitude = (x < 0.0) ? -x : x;
    endfunction

    function automatic string iq_outputs();
        iq_outputs = $sformatf("iq_amp_i_v=%g iq_amp_q_v=%g iq_lag_deg=%g", iq_amp_i_v, iq_amp_q_v, iq_lag_deg);
    endfunction

    function automatic bit iq_off();
        iq_off = iq_amp_i_v == 0.0 && iq_amp_q_v == 0.0 && iq_lag_deg == 0.0;
    endfunction

    function automatic string ghz(input real hz);
        ghz = $sformatf("%.4f GHz", hz * 1.0e-9);
    endfunction

    // ---- Unknown outputs
    bit watching = 1'b0;

    // Test each output apart, because Icarus 13 misreads $isunknown of some concatenations of nets.
    always @(divp, divn, freq_hz, amp_v, icc_ma, iddo_ma, iq_amp_i_v, iq_amp_q_v, iq_lag_deg, watching)
        if (watching && ((divp !== 1'b0 && divp !== 1'b1) || (divn !== 1'b0 && divn !== 1'b1)
                         || freq_hz != freq_hz || amp_v != amp_v || icc_ma != icc_ma || iddo_ma != iddo_ma
                         || iq_amp_i_v != iq_amp_i_v || iq_amp_q_v != iq_amp_q_v || iq_lag_deg != iq_lag_deg))
            fail($sformatf("unknown output at %.3f ns: divp=%b divn=%b freq_hz=%g amp_v=%g icc_ma=%g iddo_ma=%g %s",
                           $realtime * 1.0e-3, divp, divn, freq_hz, amp_v, icc_ma, iddo_ma, iq_outputs()));

    // ---- DIVP counter
    int edges     = 0;
    bit gate_open = 1'b0;

    always @(posedge divp) if (gate_open) edges = edges + 1;

    task automatic count_divp(output real hz);
        edges     = 0;
        gate_open = 1'b1;
        #(GATE_US * 1.0e6);
        gate_open = 1'b0;
        hz = 16.0 * edges / (GATE_US * 1.0e-6);
    endtask

    realtime t_en_rise = 0.0;
    always @(posedge en) t_en_rise = $realtime;

    bit dead_expected;

    // ---- Reset
    task automatic reset_test;
        real hz;

        // undriven pins, then EN low with DIVEN and IQEN high, which EN holds off
        #1000;
        bench_en    = 1'b0;
        bench_diven = 1'b1;
        bench_iqen  = 1'b1;
        bench_band  = 4'b0111;
        bench_itrim = 3'd4;
        bench_vtune = 0.75;
        #1 watching = 1'b1;                    // pins reach the model after 1 ps
        repeat (20) begin
            #1000;
            if (divp !== 1'b0 || divn !== 1'b1 || freq_hz != 0.0 || amp_v != 0.0 || icc_ma != 0.0 || iddo_ma != 0.0
                || !iq_off())
                fail($sformatf("EN low: divp=%b divn=%b freq_hz=%g amp_v=%g icc_ma=%g iddo_ma=%g %s",
                               divp, divn, freq_hz, amp_v, icc_ma, iddo_ma, iq_outputs()));
        end

        // EN high with IQEN high, start-up
        bench_en = 1'b1;
        #(T90_NS * 1.0e3 + 1000.0);
        if (icc_ma != IQ_ICC_MA || iddo_ma != IQ_IDDO_MA)
            fail($sformatf("EN and IQEN high: icc_ma=%g iddo_ma=%g, not %g and %g", icc_ma, iddo_ma, IQ_ICC_MA,
                           IQ_IDDO_MA));
        if (!dead_expected && !(freq_hz > 0.0 && amp_v > 0.0))
            fail($sformatf("no oscillation %.0f ns after EN: freq_hz=%g amp_v=%g", T90_NS + 1.0, freq_hz, amp_v));
        if (!dead_expected && (iq_amp_i_v != IQ_AMP_I_V || iq_amp_q_v != IQ_AMP_Q_V
                               || iq_lag_deg != 90.0 + IQ_PHASE_ERR_DEG))
            fail($sformatf("IQEN high: %s, not %g V, %g V and %g degrees", iq_outputs(), IQ_AMP_I_V, IQ_AMP_Q_V,
                           90.0 + IQ_PHASE_ERR_DEG));
        if (dead_expected && (freq_hz != 0.0 || amp_v != 0.0 || !iq_off()))
            fail($sformatf("the dead tank oscillates: freq_hz=%g amp_v=%g %s", freq_hz, amp_v, iq_outputs()));

        // IQEN low: the I/Q outputs off, the rails back to their own currents
        bench_iqen = 1'b0;
        #1000;
        if (icc_ma != ICC_MA || iddo_ma != IDDO_MA)
            fail($sformatf("EN high, IQEN low: icc_ma=%g iddo_ma=%g, not %g and %g", icc_ma, iddo_ma, ICC_MA, IDDO_MA));
        if (!iq_off())
            fail($sformatf("IQEN low: %s", iq_outputs()));

        count_divp(hz);
        $display("reset: EN low then high, IQEN high then low, DIVP %s after start-up", ghz(hz / 16.0));
    endtask

    // ---- Frequency table
    // freq_hz at every code, VTUNE 0.75 V, DIVEN high, ITRIM 4, after settle_wait_us()
    real table_hz [CODES];

    task automatic frequency_table(input logic [3:0] keep_band);
        real settled_at_ps;

        bench_en    = 1'b1;
        bench_diven = 1'b1;
        bench_itrim = 3'd4;
        bench_vtune = 0.75;
        bench_band  = keep_band;
        tester_owns = 1'b0;
        settled_at_ps = t_en_rise + dut.settle_wait_us() * 1.0e6;
        if ($realtime < settled_at_ps) #(settled_at_ps - $realtime);

        for (int code = 0; code < CODES; code++) begin
            bench_band = code;
            #1000;
            table_hz[code] = freq_hz;
            $display("freq code=%0d hz=%.12e", code, freq_hz);
        end

        bench_band = keep_band;
        #1000;
    endtask

    // |f - target| / mean step to the neighbouring codes (one neighbour at codes 0 and 15)
    function automatic real error_steps(input int code);
        real below, above, step;
        if (code > 0)         below = magnitude(table_hz[code] - table_hz[code - 1]);
        if (code < CODES - 1) above = magnitude(table_hz[code + 1] - table_hz[code]);
        if (code == 0)                step = above;
        else if (code == CODES - 1)   step = below;
        else                          step = 0.5 * (below + above);
        error_steps = magnitude(table_hz[code] - TARGET_HZ) / step;
    endfunction

    // ---- Run
    logic [3:0] code;
    bit         passed;
    real        counted_hz, err_steps, temp_c;

    initial begin
        // options
        dead_expected = $test$plusargs("dead_part_expected");
        if (!$value$plusargs("temp=%f", temp_c)) temp_c = T_ROOM_C;
        temperature = temp_c;
        $display("tb_model: corner %s, %.1f C", CORNER, temp_c);
        if (dead_expected) $display("tb_model: the trim must refuse this part");

        reset_test();

        tester_owns = 1'b1;
        tester.run(code, passed);

        frequency_table(passed ? code : 4'd0);
        count_divp(counted_hz);
        err_steps = 0.0 / 0.0;

        if (dead_expected) begin
            // A dead tank still toggles DIVP, because the divider free-runs at SELF_HZ.
            if (magnitude(counted_hz - SELF_HZ) > 2.0 * 16.0 / (GATE_US * 1.0e-6))
                fail($sformatf("the dead part's DIVP counts %s, not SELF_HZ / 16", ghz(counted_hz / 16.0)));
            if (passed || code !== 4'bxxxx)
                fail($sformatf("the trim accepted the dead part (passed=%0d, code %b)", passed, code));
        end else begin
            // table falls with code
            for (int k = 0; k < CODES; k++)
                if (is_nan(table_hz[k]) || !(table_hz[k] > 0.0))
                    fail($sformatf("freq_hz %g at code %0d", table_hz[k], k));
                else if (k > 0 && !(table_hz[k] < table_hz[k - 1]))
                    fail($sformatf("freq_hz does not fall from code %0d to code %0d", k - 1, k));

            // trimmed code, DIVP count within two edges of freq_hz
            if (!passed || $isunknown(code))
                fail("the trim refused the part");
            else begin
                err_steps = error_steps(code);
                if (magnitude(counted_hz - freq_hz) > 2.0 * 16.0 / (GATE_US * 1.0e-6))
                    fail($sformatf("DIVP counts %s at code %0d, freq_hz / 16 is %s", ghz(counted_hz / 16.0),
                                   code, ghz(freq_hz / 16.0)));
            end
        end

        // Keep the format of these lines, because benches/model.py and the tests parse them.
        // trim_err_steps is not judged here, because its limit is in signoff/vco24.limits.toml.
        $display("trim_itrim = %0d", tester_itrim);
        $display("trim_code = %0d", code);
        $display("trim_err_steps = %.6f", err_steps);
        if (faults > 0)         $display("model: FAIL %s", fault);
        else if (dead_expected) $display("model: PASS dead part refused");
        else                    $display("model: PASS");
        $finish;
    end
endmodule
