ven0 en0 0 {code > 0 ? vdd : 0}
ven1 en1 0 {code > 1 ? vdd : 0}
ven2 en2 0 {code > 2 ? vdd : 0}
ven3 en3 0 {code > 3 ? vdd : 0}
ven4 en4 0 {code > 4 ? vdd : 0}
ven5 en5 0 {code > 5 ? vdd : 0}
ven6 en6 0 {code > 6 ? vdd : 0}
ven7 en7 0 {code > 7 ? vdd : 0}
ven8 en8 0 {code > 8 ? vdd : 0}
ven9 en9 0 {code > 9 ? vdd : 0}
ven10 en10 0 {code > 10 ? vdd : 0}
ven11 en11 0 {code > 11 ? vdd : 0}
ven12 en12 0 {code > 12 ? vdd : 0}
ven13 en13 0 {code > 13 ? vdd : 0}
ven14 en14 0 {code > 14 ? vdd : 0}
ven15 en15 0 {code > 15 ? vdd : 0}
ven16 en16 0 {code > 16 ? vdd : 0}
ven17 en17 0 {code > 17 ? vdd : 0}
ven18 en18 0 {code > 18 ? vdd : 0}
ven19 en19 0 {code > 19 ? vdd : 0}
ven20 en20 0 {code > 20 ? vdd : 0}
ven21 en21 0 {code > 21 ? vdd : 0}
ven22 en22 0 {code > 22 ? vdd : 0}
ven23 en23 0 {code > 23 ? vdd : 0}
ven24 en24 0 {code > 24 ? vdd : 0}
ven25 en25 0 {code > 25 ? vdd : 0}
ven26 en26 0 {code > 26 ? vdd : 0}
ven27 en27 0 {code > 27 ? vdd : 0}
ven28 en28 0 {code > 28 ? vdd : 0}
ven29 en29 0 {code > 29 ? vdd : 0}
ven30 en30 0 {code > 30 ? vdd : 0}
ven31 en31 0 {code > 31 ? vdd : 0}
