* nr_ls
