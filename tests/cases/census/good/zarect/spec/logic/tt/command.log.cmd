cd x && make -s logic-figures
