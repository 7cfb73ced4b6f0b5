* The cells of bench power
* ka_driver_core, extracted by the project
* ka_driver_detector, extracted by the project
