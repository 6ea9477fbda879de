VERSION 5.7 ;
MACRO inv
  CLASS CORE ;
  SITE CoreSite ;
END inv
END LIBRARY
