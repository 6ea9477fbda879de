library (cases) {
  cell (good_cell) {
    pin (Y) {
      direction : output;
      function : "A & B";
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b1";
        when : "B";
        cell_rise (T) {
          index_1 ("0.0186, 0.1746");
          index_2 ("0.001, 0.0458");
          values ( "0.1, 0.2", "0.3, 0.4" );
        }
        cell_fall (T) {
          index_1 ("0.0186, 0.1746");
          index_2 ("0.001, 0.0458");
          values ( "0.5, 0.5", "0.5, 0.5" );
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (T) {
          index_1 ("0.0186, 0.1746");
          index_2 ("0.001, 0.0458");
          values ( "0.1, 0.1", "0.1, 0.1" );
        }
        cell_fall (T) {
          index_1 ("0.0186, 0.1746");
          index_2 ("0.001, 0.0458");
          values ( "0.2, 0.2", "0.2, 0.2" );
        }
      }
    }
  }
  cell (stray_arc) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "C";
        cell_rise (T) {
          index_1 ("0.0186, 0.1746");
          index_2 ("0.001, 0.0458");
          values ( "0.1, 0.1", "0.1, 0.1" );
        }
        cell_fall (T) {
          index_1 ("0.0186, 0.1746");
          index_2 ("0.001, 0.0458");
          values ( "0.2, 0.2", "0.2, 0.2" );
        }
      }
    }
  }
}
