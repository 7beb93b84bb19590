library (kit_case_cells) {
  cell (GOODx1_ASAP7_75t_R) {
    area : 0.5;
    clock_gating_integrated_cell : latch_posedge;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK & IQ";
      timing () {
        related_pin : "CLK";
        timing_type : combinational_fall;
        when : "EN";
        cell_fall (delay_1x2) {
          index_1 ("10");
          index_2 ("1, 2");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : combinational_fall;
        when : "!EN";
        cell_fall (delay_1x2) {
          index_1 ("10");
          index_2 ("1, 2");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (delay_1x2) {
          index_1 ("10");
          index_2 ("1, 2");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
    }
    pin (EN) {
      direction : input;
      clock_gate_enable_pin : true;
    }
    statetable ("CLK EN", "IQ") {
      table : "L L : - : L , \
               L H : - : H , \
               H - : - : N ";
    }
  }
  cell (UNKNOWNATTRx1_ASAP7_75t_R) {
    area : 0.5;
    pin (A) {
      direction : input;
      fanout_load : 2;
    }
  }
  cell (NOINDEXx1_ASAP7_75t_R) {
    area : 0.5;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_1x2) {
          values ("3, 4");
        }
      }
    }
  }
  cell (BADINDEXx1_ASAP7_75t_R) {
    area : 0.5;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_1x2) {
          index_1 ("10");
          index_2 ("1, 2x");
        }
      }
    }
  }
  cell (TWOTABLESx1_ASAP7_75t_R) {
    area : 0.5;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_1x2) {
          index_1 ("10");
        }
        cell_rise (delay_1x2) {
          index_1 ("20");
        }
      }
    }
  }
  cell (NODIRECTIONx1_ASAP7_75t_R) {
    area : 0.5;
    pin (A) {
      max_transition : 320;
    }
  }
  cell (NOAREAx1_ASAP7_75t_R) {
    pin (A) {
      direction : input;
    }
  }
  cell (NORELATEDx1_ASAP7_75t_R) {
    area : 0.5;
    pin (Y) {
      direction : output;
      timing () {
        timing_type : combinational;
        cell_rise (delay_1x2) {
          index_1 ("10");
        }
      }
    }
  }
  cell (TWONAMESx1_ASAP7_75t_R) {
    area : 0.5;
    pin (A, B) {
      direction : input;
    }
  }
  cell (BADMAXCAPx1_ASAP7_75t_R) {
    area : 0.5;
    pin (Y) {
      direction : output;
      max_capacitance : 92.16f;
    }
  }
  cell (HEXAREAx1_ASAP7_75t_R) {
    area : 0x1;
    pin (A) {
      direction : input;
    }
  }
  cell (TWICEx1_ASAP7_75t_R) {
    area : 0.5;
    pin (A) {
      direction : input;
    }
  }
  cell (TWICEx1_ASAP7_75t_R) {
    area : 0.5;
    pin (A) {
      direction : input;
    }
  }
}
