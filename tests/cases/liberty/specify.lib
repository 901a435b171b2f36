/* Typical corner of two cells for the specify tests */
library ("gecas16__tt_027C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8;
    nom_temperature : 27;
    operating_conditions ("tt_027C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 27;
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0200000, 0.1500000, 0.5000000");
        index_2 ("0.0010000, 0.0050000, 0.0200000");
    }
    lu_table_template ("constraint_template") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.0200000, 0.1500000, 0.5000000");
        index_2 ("0.0200000, 0.1500000, 0.5000000");
    }
    power_lut_template ("energy_template") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0200000, 0.1500000, 0.5000000");
        index_2 ("0.0010000, 0.0050000, 0.0200000");
    }
    power_lut_template ("energy_input_template") {
        variable_1 : "input_transition_time";
        index_1 ("0.0200000, 0.1500000, 0.5000000");
    }
    cell ("gecas16__c2lat_1") {
      area : 10.0096;
      cell_footprint : "c2lat";
      cell_leakage_power : 0.0412000;
      leakage_power () {
          when : "!D&C";
          value : 0.0398000;
      }
      latch ("IQ", "IQN") {
          enable : "!C";
          data_in : "!D";
      }
      pg_pin ("VGND") {
          pg_type : "primary_ground";
          voltage_name : "VGND";
      }
      pg_pin ("VPWR") {
          pg_type : "primary_power";
          voltage_name : "VPWR";
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.0017000;
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
        timing () {
            related_pin : "C";
            timing_type : "setup_rising";
            rise_constraint ("constraint_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0200000, 0.1500000, 0.5000000");
                values ("0.0112000, 0.0212000, 0.0812000", \
                        "0.0292000, 0.0412000, 0.1022000", \
                        "0.0722000, 0.0882000, 0.1512000");
            }
            fall_constraint ("constraint_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0200000, 0.1500000, 0.5000000");
                values ("0.0238000, 0.0338000, 0.0938000", \
                        "0.0418000, 0.0538000, 0.1148000", \
                        "0.0848000, 0.1008000, 0.1638000");
            }
        }
        timing () {
            related_pin : "C";
            timing_type : "hold_rising";
            rise_constraint ("constraint_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0200000, 0.1500000, 0.5000000");
                values ("-0.0514000, -0.0414000, 0.0186000", \
                        "-0.0334000, -0.0214000, 0.0396000", \
                        "0.0096000, 0.0256000, 0.0886000");
            }
            fall_constraint ("constraint_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0200000, 0.1500000, 0.5000000");
                values ("-0.0487000, -0.0387000, 0.0213000", \
                        "-0.0307000, -0.0187000, 0.0423000", \
                        "0.0123000, 0.0283000, 0.0913000");
            }
        }
      }
      pin ("C") {
        direction : "input";
        clock : "true";
        capacitance : 0.0021000;
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
      }
      pin ("CB") {
        direction : "input";
        capacitance : 0.0020000;
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
      }
      pin ("Y") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.0200000;
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
        timing () {
            related_pin : "C";
            timing_type : "falling_edge";
            cell_rise ("delay_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0010000, 0.0050000, 0.0200000");
                values ("0.0762300, 0.0862300, 0.1462300", \
                        "0.0942300, 0.1062300, 0.1672300", \
                        "0.1372300, 0.1532300, 0.2162300");
            }
            rise_transition ("delay_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0010000, 0.0050000, 0.0200000");
                values ("0.0549840, 0.0649840, 0.1249840", \
                        "0.0729840, 0.0849840, 0.1459840", \
                        "0.1159840, 0.1319840, 0.1949840");
            }
            cell_fall ("delay_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0010000, 0.0050000, 0.0200000");
                values ("0.0574600, 0.0674600, 0.1274600", \
                        "0.0754600, 0.0874600, 0.1484600", \
                        "0.1184600, 0.1344600, 0.1974600");
            }
            fall_transition ("delay_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0010000, 0.0050000, 0.0200000");
                values ("0.0312220, 0.0412220, 0.1012220", \
                        "0.0492220, 0.0612220, 0.1222220", \
                        "0.0922220, 0.1082220, 0.1712220");
            }
        }
        timing () {
            related_pin : "D";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0010000, 0.0050000, 0.0200000");
                values ("0.0434100, 0.0534100, 0.1134100", \
                        "0.0614100, 0.0734100, 0.1344100", \
                        "0.1044100, 0.1204100, 0.1834100");
            }
            cell_fall ("delay_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0010000, 0.0050000, 0.0200000");
                values ("0.0389900, 0.0489900, 0.1089900", \
                        "0.0569900, 0.0689900, 0.1299900", \
                        "0.0999900, 0.1159900, 0.1789900");
            }
        }
      }
    }
    cell ("gecas16__c2xor2_1") {
      /* X and X_N follow A ^ B while C is low */
      area : 27.5264;
      cell_footprint : "c2xor2";
      latch ("IQ", "IQN") {
          enable : "!C";
          data_in : "A^B";
      }
      pg_pin ("VGND") {
          pg_type : "primary_ground";
          voltage_name : "VGND";
      }
      pg_pin ("VPWR") {
          pg_type : "primary_power";
          voltage_name : "VPWR";
      }
      pin ("A") {
        direction : "input";
        capacitance : 0.0019000;
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
        timing () {
            related_pin : "C";
            timing_type : "setup_rising";
            rise_constraint ("constraint_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0200000, 0.1500000, 0.5000000");
                values ("0.0311000, 0.0411000, 0.1011000", \
                        "0.0491000, 0.0611000, 0.1221000", \
                        "0.0921000, 0.1081000, 0.1711000");
            }
            fall_constraint ("constraint_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0200000, 0.1500000, 0.5000000");
                values ("0.0292000, 0.0392000, 0.0992000", \
                        "0.0472000, 0.0592000, 0.1202000", \
                        "0.0902000, 0.1062000, 0.1692000");
            }
        }
        timing () {
            related_pin : "C";
            timing_type : "hold_rising";
            rise_constraint ("constraint_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0200000, 0.1500000, 0.5000000");
                values ("-0.0605000, -0.0505000, 0.0095000", \
                        "-0.0425000, -0.0305000, 0.0305000", \
                        "0.0005000, 0.0165000, 0.0795000");
            }
            fall_constraint ("constraint_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0200000, 0.1500000, 0.5000000");
                values ("-0.0632000, -0.0532000, 0.0068000", \
                        "-0.0452000, -0.0332000, 0.0278000", \
                        "-0.0022000, 0.0138000, 0.0768000");
            }
        }
      }
      pin ("A_N") {
        direction : "input";
        capacitance : 0.0019000;
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
      }
      pin ("B") {
        direction : "input";
        capacitance : 0.0019000;
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
      }
      pin ("B_N") {
        direction : "input";
        capacitance : 0.0019000;
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
      }
      pin ("C") {
        direction : "input";
        clock : "true";
        capacitance : 0.0034000;
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
      }
      pin ("CB") {
        direction : "input";
        capacitance : 0.0033000;
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
      }
      pin ("X") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.0200000;
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
        timing () {
            related_pin : "A";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "!B";
            sdf_cond : "B == 1'b0";
            cell_rise ("delay_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0010000, 0.0050000, 0.0200000");
                values ("0.1010000, 0.1110000, 0.1710000", \
                        "0.1190000, 0.1310000, 0.1920000", \
                        "0.1620000, 0.1780000, 0.2410000");
            }
            cell_fall ("delay_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0010000, 0.0050000, 0.0200000");
                values ("0.0850000, 0.0950000, 0.1550000", \
                        "0.1030000, 0.1150000, 0.1760000", \
                        "0.1460000, 0.1620000, 0.2250000");
            }
        }
        timing () {
            related_pin : "A";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "B";
            sdf_cond : "B == 1'b1";
            cell_rise ("delay_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0010000, 0.0050000, 0.0200000");
                values ("0.0970000, 0.1070000, 0.1670000", \
                        "0.1150000, 0.1270000, 0.1880000", \
                        "0.1580000, 0.1740000, 0.2370000");
            }
            cell_fall ("delay_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0010000, 0.0050000, 0.0200000");
                values ("0.0920000, 0.1020000, 0.1620000", \
                        "0.1100000, 0.1220000, 0.1830000", \
                        "0.1530000, 0.1690000, 0.2320000");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "!A";
            sdf_cond : "A == 1'b0";
            cell_rise ("delay_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0010000, 0.0050000, 0.0200000");
                values ("0.0890000, 0.0990000, 0.1590000", \
                        "0.1070000, 0.1190000, 0.1800000", \
                        "0.1500000, 0.1660000, 0.2290000");
            }
            cell_fall ("delay_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0010000, 0.0050000, 0.0200000");
                values ("0.1030000, 0.1130000, 0.1730000", \
                        "0.1210000, 0.1330000, 0.1940000", \
                        "0.1640000, 0.1800000, 0.2430000");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "A";
            sdf_cond : "A == 1'b1";
            cell_rise ("delay_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0010000, 0.0050000, 0.0200000");
                values ("0.0940000, 0.1040000, 0.1640000", \
                        "0.1120000, 0.1240000, 0.1850000", \
                        "0.1550000, 0.1710000, 0.2340000");
            }
            cell_fall ("delay_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0010000, 0.0050000, 0.0200000");
                values ("0.0980000, 0.1080000, 0.1680000", \
                        "0.1160000, 0.1280000, 0.1890000", \
                        "0.1590000, 0.1750000, 0.2380000");
            }
        }
        timing () {
            related_pin : "C";
            timing_type : "falling_edge";
            cell_rise ("delay_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0010000, 0.0050000, 0.0200000");
                values ("0.1120000, 0.1220000, 0.1820000", \
                        "0.1300000, 0.1420000, 0.2030000", \
                        "0.1730000, 0.1890000, 0.2520000");
            }
            cell_fall ("delay_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0010000, 0.0050000, 0.0200000");
                values ("0.1080000, 0.1180000, 0.1780000", \
                        "0.1260000, 0.1380000, 0.1990000", \
                        "0.1690000, 0.1850000, 0.2480000");
            }
        }
      }
      pin ("X_N") {
        direction : "output";
        function : "IQN";
        max_capacitance : 0.0200000;
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
        timing () {
            related_pin : "C";
            timing_type : "falling_edge";
            cell_rise ("delay_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0010000, 0.0050000, 0.0200000");
                values ("0.1150000, 0.1250000, 0.1850000", \
                        "0.1330000, 0.1450000, 0.2060000", \
                        "0.1760000, 0.1920000, 0.2550000");
            }
            cell_fall ("delay_template") {
                index_1 ("0.0200000, 0.1500000, 0.5000000");
                index_2 ("0.0010000, 0.0050000, 0.0200000");
                values ("0.1060000, 0.1160000, 0.1760000", \
                        "0.1240000, 0.1360000, 0.1970000", \
                        "0.1670000, 0.1830000, 0.2460000");
            }
        }
      }
    }
}
