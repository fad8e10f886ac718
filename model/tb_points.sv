// -----------------------------------------------------------------------------
// model/tb_points.sv   Model frequency at listed operating points
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_points;
    `include "vco24_params.svh"

    // ---- Model
    logic       en          = 1'b0;
    logic       diven       = 1'b1;
    logic       iqen        = 1'b0;
    logic [3:0] band        = 4'd8;
    logic [2:0] itrim       = 3'd4;
    real        vtune       = 0.75;
    real        temperature = T_CORNER_C;
    real        freq_hz, amp_v, icc_ma, iddo_ma, iq_amp_i_v, iq_amp_q_v, iq_lag_deg;
    logic       divp, divn;

    vco24_model dut (
        .en(en), .diven(diven), .iqen(iqen), .band(band), .itrim(itrim), .vtune(vtune), .temperature(temperature),
        .freq_hz(freq_hz), .amp_v(amp_v), .icc_ma(icc_ma), .iddo_ma(iddo_ma), .iq_amp_i_v(iq_amp_i_v),
        .iq_amp_q_v(iq_amp_q_v), .iq_lag_deg(iq_lag_deg), .divp(divp), .divn(divn)
    );

    // ---- Points
    // Each line of the +points file holds a band code, VTUNE in V, the temperature in C and ITRIM.
    string path, line;
    string fault  = "";
    int    file, found, code, trim;
    int    lines  = 0;
    int    points = 0;
    real   volts, celsius;

    initial begin
        if (!$value$plusargs("points=%s", path)) fault = "no +points file given";
        else begin
            file = $fopen(path, "r");
            if (file == 0) fault = $sformatf("cannot open %s", path);
        end

        // power-up and VVAR settling
        if (fault == "") begin
            #1000 en = 1'b1;
            #(dut.settle_wait_us() * 1.0e6);
        end

        // every point, each frequency finite and positive
        while (fault == "" && $fgets(line, file) != 0) begin
            lines = lines + 1;
            found = $sscanf(line, "%d %f %f %d", code, volts, celsius, trim);
            if (found != 4 || code < 0 || code > 15 || trim < 0 || trim > 7) begin
                fault = $sformatf("line %0d of %s is not a code, a voltage, a temperature and an ITRIM", lines, path);
                break;
            end
            band        = code;
            itrim       = trim;
            vtune       = volts;
            temperature = celsius;
            #1000;
            $display("point code=%0d itrim=%0d vtune=%.4f temp=%.2f hz=%.12e", code, trim, volts, celsius, freq_hz);
            if (freq_hz != freq_hz || !(freq_hz > 0.0))
                fault = $sformatf("freq_hz %g at code %0d, %.3f V, %.1f C", freq_hz, code, volts, celsius);
            points = points + 1;
        end

        // verdict
        if (fault == "" && points == 0) fault = $sformatf("no points in %s", path);
        if (fault == "") $display("tb_points: PASS %0d points", points);
        else             $display("tb_points: FAIL %s", fault);
        $finish;
    end
endmodule
