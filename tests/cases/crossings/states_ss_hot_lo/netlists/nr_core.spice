* nr_core, extracted by Magic
