library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 90;
  cell (sg13g2_IOPadIn) {
    pin (c2p) {
      capacitance : 0.5;
    }
  }
  cell (sg13g2_IOPadOut4mA) {
    pin (pad) {
      direction : "output";
    }
    pin (c2p) {
      direction : "input";
      capacitance : 0.0392157;
    }
  }
}
