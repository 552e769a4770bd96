library (occn_header_garbled) {
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature 25;
  nom_voltage : 1.2;
  operating_conditions (occn_header_garbled) {
    voltage : 1.2;
  }
}
