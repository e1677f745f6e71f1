# Case LEF with made-up macros for the area reader
VERSION 5.7 ;
SITE casesite
  SIZE 0.460 BY 2.720 ;
END casesite
MACRO case_good_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SITE casesite ;
  PIN A
    DIRECTION INPUT ;
  END A
END case_good_1
MACRO case_nosize_1
  CLASS CORE ;
END case_nosize_1
MACRO case_garbled_1
  CLASS CORE ;
  SIZE 2.3x0 BY 2.720 ;
END case_garbled_1
MACRO case_twosizes_1
  CLASS CORE ;
  SIZE 1.000 BY 2.720 ;
  SIZE 2.000 BY 2.720 ;
END case_twosizes_1
MACRO case_twice_1
  SIZE 1.000 BY 1.000 ;
END case_twice_1
MACRO case_twice_1
  SIZE 1.000 BY 1.000 ;
END case_twice_1
