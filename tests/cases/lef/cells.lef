# Made-up cell LEF for the cell area tests (sizes are not a real library)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE unit
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END unit

MACRO cell_nosize
  CLASS CORE ;
  SITE unit ;
END cell_nosize

MACRO cell_a_wide
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
  SITE unit ;
END cell_a_wide

MACRO cell_a
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.720 ;
  SITE unit ;
END cell_a

MACRO cell_no_by
  CLASS CORE ;
  SIZE 0.920 2.720 ;
END cell_no_by

MACRO cell_text
  CLASS CORE ;
  SIZE 0.920 BY 2.7x ;
END cell_text

MACRO cell_zero
  CLASS CORE ;
  SIZE 0 BY 2.720 ;
END cell_zero

END LIBRARY
