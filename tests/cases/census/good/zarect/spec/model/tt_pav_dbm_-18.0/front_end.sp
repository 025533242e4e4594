* front end
