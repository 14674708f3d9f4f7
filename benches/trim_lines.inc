* Trim lines at the thermometer code {code}, which the including deck sets
vt0 t0 0 {code > 0 ? vdd : 0}
vt1 t1 0 {code > 1 ? vdd : 0}
vt2 t2 0 {code > 2 ? vdd : 0}
vt3 t3 0 {code > 3 ? vdd : 0}
vt4 t4 0 {code > 4 ? vdd : 0}
vt5 t5 0 {code > 5 ? vdd : 0}
vt6 t6 0 {code > 6 ? vdd : 0}
vt7 t7 0 {code > 7 ? vdd : 0}
vt8 t8 0 {code > 8 ? vdd : 0}
vt9 t9 0 {code > 9 ? vdd : 0}
vt10 t10 0 {code > 10 ? vdd : 0}
vt11 t11 0 {code > 11 ? vdd : 0}
vt12 t12 0 {code > 12 ? vdd : 0}
vt13 t13 0 {code > 13 ? vdd : 0}
vt14 t14 0 {code > 14 ? vdd : 0}
vt15 t15 0 {code > 15 ? vdd : 0}
vt16 t16 0 {code > 16 ? vdd : 0}
vt17 t17 0 {code > 17 ? vdd : 0}
vt18 t18 0 {code > 18 ? vdd : 0}
vt19 t19 0 {code > 19 ? vdd : 0}
vt20 t20 0 {code > 20 ? vdd : 0}
vt21 t21 0 {code > 21 ? vdd : 0}
vt22 t22 0 {code > 22 ? vdd : 0}
vt23 t23 0 {code > 23 ? vdd : 0}
vt24 t24 0 {code > 24 ? vdd : 0}
vt25 t25 0 {code > 25 ? vdd : 0}
vt26 t26 0 {code > 26 ? vdd : 0}
vt27 t27 0 {code > 27 ? vdd : 0}
vt28 t28 0 {code > 28 ? vdd : 0}
vt29 t29 0 {code > 29 ? vdd : 0}
vt30 t30 0 {code > 30 ? vdd : 0}
vt31 t31 0 {code > 31 ? vdd : 0}
vt32 t32 0 {code > 32 ? vdd : 0}
vt33 t33 0 {code > 33 ? vdd : 0}
vt34 t34 0 {code > 34 ? vdd : 0}
vt35 t35 0 {code > 35 ? vdd : 0}
vt36 t36 0 {code > 36 ? vdd : 0}
vt37 t37 0 {code > 37 ? vdd : 0}
vt38 t38 0 {code > 38 ? vdd : 0}
vt39 t39 0 {code > 39 ? vdd : 0}
vt40 t40 0 {code > 40 ? vdd : 0}
vt41 t41 0 {code > 41 ? vdd : 0}
vt42 t42 0 {code > 42 ? vdd : 0}
vt43 t43 0 {code > 43 ? vdd : 0}
vt44 t44 0 {code > 44 ? vdd : 0}
vt45 t45 0 {code > 45 ? vdd : 0}
vt46 t46 0 {code > 46 ? vdd : 0}
vt47 t47 0 {code > 47 ? vdd : 0}
vt48 t48 0 {code > 48 ? vdd : 0}
vt49 t49 0 {code > 49 ? vdd : 0}
vt50 t50 0 {code > 50 ? vdd : 0}
vt51 t51 0 {code > 51 ? vdd : 0}
vt52 t52 0 {code > 52 ? vdd : 0}
vt53 t53 0 {code > 53 ? vdd : 0}
vt54 t54 0 {code > 54 ? vdd : 0}
vt55 t55 0 {code > 55 ? vdd : 0}
vt56 t56 0 {code > 56 ? vdd : 0}
vt57 t57 0 {code > 57 ? vdd : 0}
vt58 t58 0 {code > 58 ? vdd : 0}
vt59 t59 0 {code > 59 ? vdd : 0}
vt60 t60 0 {code > 60 ? vdd : 0}
vt61 t61 0 {code > 61 ? vdd : 0}
vt62 t62 0 {code > 62 ? vdd : 0}
