/* ------------------------------------------------------------------
 * case.lib          One cell of Liberty for the reader tests
 * ------------------------------------------------------------------ */
library ("case") {
    nom_voltage : 1.8000000000;
    nom_temperature : 25.0000000000;
    cell ("ogtop__nand2_1") {
        leakage_power () {
            when : "!A&!B";
            value : 0.0100000000;
        }
        leakage_power () {
            when : "A&B";
            value : 0.5000000000;
        }
        pin ("A") {
            direction : input;
            rise_capacitance : 0.0029000000;
            fall_capacitance : 0.0028000000;
        }
        pin ("B") {
            direction : input;
            rise_capacitance : 0.0030000000;
            fall_capacitance : 0.0031000000;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    index_1("0.0100000000, 0.1225000000, 1.5000000000");
                    index_2("0.0005000000, 0.0070710000, 0.1000000000");
                    values("0.01, 0.02, 0.03", \
                           "0.04, 0.05, 0.06", \
                           "0.07, 0.08, 0.09");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_3x3") {
                    index_1("0.0100000000, 0.1225000000, 1.5000000000");
                    index_2("0.0005000000, 0.0070710000, 0.1000000000");
                    values("0.011, 0.012, 0.013", \
                           "0.021, 0.022, 0.023", \
                           "0.031, 0.032, 0.033");
                }
            }
        }
    }
}
