VERSION 5.7 ;

LAYER mcon
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.36 ; # mA per via
END mcon

LAYER met1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.8 ; # mA/um
END met1

LAYER via
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.29 ;
END via

LAYER met2
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.8 ;
END met2

LAYER via2
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.48 ;
END via2


LAYER via3
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.48 ;
END via3

LAYER met4
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 6.8 ;
END met4
