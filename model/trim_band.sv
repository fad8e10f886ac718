// -----------------------------------------------------------------------------
// model/trim_band.sv   Tester's band trim on the divided output
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module trim_band #(
    parameter real TARGET_HZ   = 24.125e9,
    parameter real GATE_US     = 10.0,
    parameter real SETTLE_US,                  // VVAR settling time of the part
    parameter real STEP_MIN_HZ = 60e6,         // smallest accepted one-LSB step
    parameter real STEP_MAX_HZ = 600e6         // largest accepted one-LSB step
) (
    output logic       en,
    output logic       diven,
    output logic [3:0] band,
    output logic [2:0] itrim,
    output real        vtune,
    input  logic       divp
);
    localparam real DEAD_NS = 100.0;           // BAND change to gate open
    localparam real RATIO   = 16.0;

    // idle pins, part off
    initial begin
        en    = 1'b0;
        diven = 1'b0;
        band  = 4'd0;
        itrim = 3'd4;
        vtune = 0.0;
    end

    // ---- Helpers
    function automatic real magnitude(input real x);
        magnitude = (x < 0.0) ? -x : x;
    endfunction

    function automatic string ghz(input real hz);
        ghz = $sformatf("%.4f GHz", hz * 1.0e-9);
    endfunction

    // ---- ITRIM of each band code
    // The low codes drop one 8% tail step every two or three codes, to hold the swing near its code-8 value.
    // ITRIM_OF_CODE in benches/tank.py holds the same table, and the tests compare the two.
    function automatic logic [2:0] itrim_of(input logic [3:0] code);
        case (code)
            4'd0, 4'd1:       itrim_of = 3'd1;
            4'd2, 4'd3:       itrim_of = 3'd2;
            4'd4, 4'd5, 4'd6: itrim_of = 3'd3;
            default:          itrim_of = 3'd4;
        endcase
    endfunction

    // ---- Frequency counter
    integer edges     = 0;
    bit     gate_open = 1'b0;

    always @(posedge divp) if (gate_open) edges = edges + 1;

    // f = 16 * DIVP rising edges / gate
    task automatic count(input logic [3:0] code, output real hz);
        band  = code;
        itrim = itrim_of(code);
        #(DEAD_NS * 1.0e3);

        edges     = 0;
        gate_open = 1'b1;
        #(GATE_US * 1.0e6);
        gate_open = 1'b0;

        hz = RATIO * edges / (GATE_US * 1.0e-6);
    endtask

    // ---- Trim
    task automatic run(output logic [3:0] code, output bit passed);
        logic [3:0] trial, neighbour, lower, upper;
        real        hz, landed_hz, neighbour_hz, lower_hz, upper_hz, step_hz, best_hz;
        string      refusal;
        bit         keep;

        // power-up and VVAR settling
        vtune = 0.75;
        itrim = itrim_of(4'd0);
        diven = 1'b1;
        band  = 4'd0;
        en    = 1'b0;
        #1000;
        en = 1'b1;
        #(SETTLE_US * 1.0e6);
        $display("trim: VTUNE 0.75 V, ITRIM from the band code, settled %.1f us; target %s, gate %.1f us",
                 SETTLE_US, ghz(TARGET_HZ), GATE_US);

        // Search from the MSB, keeping a bit while the frequency is above the target,
        // because a higher code adds capacitance and lowers the frequency.
        code = 4'd0;
        for (int bit_index = 3; bit_index >= 0; bit_index--) begin
            trial = code | (4'd1 << bit_index);
            count(trial, hz);
            keep = hz > TARGET_HZ;
            $display("trim: BAND=%b edges=%0d f=%s %s", trial, edges, ghz(hz), keep ? "keep" : "drop");
            if (keep) code = trial;
        end

        // landed code against its neighbour (code - 1 at code 15)
        neighbour = (code == 4'd15) ? 4'd14 : code + 4'd1;
        count(code, landed_hz);
        $display("trim: BAND=%b edges=%0d f=%s landed", code, edges, ghz(landed_hz));
        count(neighbour, neighbour_hz);
        $display("trim: BAND=%b edges=%0d f=%s neighbour", neighbour, edges, ghz(neighbour_hz));

        if (code < neighbour) begin
            lower = code;      lower_hz = landed_hz;
            upper = neighbour; upper_hz = neighbour_hz;
        end else begin
            lower = neighbour; lower_hz = neighbour_hz;
            upper = code;      upper_hz = landed_hz;
        end
        step_hz = lower_hz - upper_hz;

        // nearer of the two
        if (magnitude(neighbour_hz - TARGET_HZ) < magnitude(landed_hz - TARGET_HZ)) begin
            code    = neighbour;
            best_hz = neighbour_hz;
        end else best_hz = landed_hz;

        // refusal checks
        refusal = "";
        if (lower_hz == 0.0 && upper_hz == 0.0)
            refusal = "no DIVP edges at all";
        else if (step_hz < STEP_MIN_HZ || step_hz > STEP_MAX_HZ)
            refusal = $sformatf("the count falls by %.1f MHz from BAND=%b to BAND=%b, not by %.0f to %.0f MHz: %s",
                                step_hz * 1.0e-6, lower, upper, STEP_MIN_HZ * 1.0e-6, STEP_MAX_HZ * 1.0e-6,
                                "the tank does not start or the band does not switch");
        else if (magnitude(best_hz - TARGET_HZ) > 0.5 * step_hz)
            refusal = $sformatf("the target lies %.1f MHz from the nearer of BAND=%b and BAND=%b, %s",
                                magnitude(best_hz - TARGET_HZ) * 1.0e-6, lower, upper,
                                "more than half their step: the band does not reach it or the search missed it");

        // result
        if (refusal != "") begin
            $error("trim_band: part refused: %s", refusal);
            code   = 4'bxxxx;
            passed = 1'b0;
        end else begin
            band   = code;
            itrim  = itrim_of(code);
            passed = 1'b1;
            $display("trim: BAND=%b f=%s error %.1f MHz, step %.1f MHz", code, ghz(best_hz),
                     (best_hz - TARGET_HZ) * 1.0e-6, step_hz * 1.0e-6);
        end
    endtask
endmodule
