// -----------------------------------------------------------------------------
// model/tb_curves.sv   Model frequency over VTUNE at every code
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_curves;
    `include "vco24_params.svh"

    localparam int  CODES  = 16;
    localparam int  STEPS  = 31;               // 0 to 1.5 V
    localparam real STEP_V = 0.05;

    // ---- Model
    logic       en    = 1'b0;
    logic       diven = 1'b1;
    logic       iqen  = 1'b0;
    logic [3:0] band  = 4'd0;
    logic [2:0] itrim = 3'd4;
    real        vtune = 0.75;
    real        temperature, freq_hz, amp_v, icc_ma, iddo_ma, iq_amp_i_v, iq_amp_q_v, iq_lag_deg;
    logic       divp, divn;

    vco24_model dut (
        .en(en), .diven(diven), .iqen(iqen), .band(band), .itrim(itrim), .vtune(vtune), .temperature(temperature),
        .freq_hz(freq_hz), .amp_v(amp_v), .icc_ma(icc_ma), .iddo_ma(iddo_ma), .iq_amp_i_v(iq_amp_i_v),
        .iq_amp_q_v(iq_amp_q_v), .iq_lag_deg(iq_lag_deg), .divp(divp), .divn(divn)
    );

    // ---- Sweep
    // +itrims gives the tester's ITRIM of codes 0 to 15 as 16 digits, because the swing at
    // each code, and with it the varactor's large-signal slope, follows ITRIM.
    real   temp_c;
    string itrims;
    byte   digit;
    int    trims[CODES];
    int    points = 0;
    string fault  = "";

    initial begin
        if (!$value$plusargs("temp=%f", temp_c)) temp_c = T_ROOM_C;
        temperature = temp_c;
        $display("tb_curves: corner %s, %.1f C", CORNER, temp_c);

        // ITRIM table
        if (!$value$plusargs("itrims=%s", itrims) || itrims.len() != CODES) fault = "no +itrims of 16 digits given";
        else
            for (int code = 0; code < CODES; code++) begin
                digit       = itrims[code];
                trims[code] = digit - 8'd48;
                if (trims[code] < 0 || trims[code] > 7) fault = $sformatf("+itrims=%s is not 16 digits of 0 to 7", itrims);
            end

        // power-up and VVAR settling
        #1000 en = 1'b1;
        #(dut.settle_wait_us() * 1.0e6);

        // every code and VTUNE step, each frequency finite and positive
        for (int code = 0; code < CODES && fault == ""; code++)
            for (int step = 0; step < STEPS; step++) begin
                band  = code;
                itrim = trims[code];
                vtune = step * STEP_V;
                #1000;
                $display("curve code=%0d vtune=%.2f hz=%.12e", code, vtune, freq_hz);
                if ((freq_hz != freq_hz || !(freq_hz > 0.0)) && fault == "")
                    fault = $sformatf("freq_hz %g at code %0d, %.2f V", freq_hz, code, vtune);
                points = points + 1;
            end

        // verdict
        if (fault == "") $display("tb_curves: PASS %0d points", points);
        else             $display("tb_curves: FAIL %s", fault);
        $finish;
    end
endmodule
