library (tiny) {
  time_unit : "1ps";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1,ff);
  nom_voltage : 0.5;
  cell (INV) {
    area : 1.0
    pg_pin (VDD) {
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      related_pg_pin : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 1.0;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (table_2x2) {
          index_1 ("10, 30");
          index_2 ("1, 3");
          values ( \
            "1, 3", \
            "3, 5" \
          );
        }
        fall_power (table_2x2) {
          index_1 ("10, 30");
          index_2 ("1, 3");
          values ( \
            "1, 3", \
            "3, 5" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VSS;
        rise_power (scalar) {
          values ("100");
        }
        fall_power (scalar) {
          values ("100");
        }
      }
    }
  }
  cell (DFF) {
    pg_pin (VDD) {
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "D";
      value : 4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D";
      value : 6;
      related_pg_pin : VDD;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 2.0;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (table_2x1) {
          index_1 ("10, 30");
          values ("0.5, 1.5");
        }
        fall_power (table_2x1) {
          index_1 ("10, 30");
          values ("1.5, 2.5");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 1.0;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
