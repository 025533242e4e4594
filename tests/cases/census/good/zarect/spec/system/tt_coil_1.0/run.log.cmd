cd x && stdbuf -oL ngspice -b run.sp
