// small amplifier model for the datasheet generator's tests
`include "disciplines.vams"

module small_pa(rf_in, rf_out, vdd, vss);
    inout rf_in, rf_out;
    inout vdd, vss;
    electrical rf_in, rf_out, vdd, vss;

    parameter real gain_db = 20.0;   // small-signal gain
    parameter real psat_dbm = 15.0 from (-10:30);
    parameter real rin = 50;

    analog begin
        I(rf_in, vss) <+ V(rf_in, vss) / rin;
    end
endmodule
