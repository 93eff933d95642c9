* nr_core, extracted by the project
