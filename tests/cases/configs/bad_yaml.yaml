cells: [inv_1
processes: tt: [
