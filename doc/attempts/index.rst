Records of attempts out of reach
================================

A row that analysis and three or more recorded attempts show out of reach stays printed as unmet with its best figure.
Each attempt has a record of its own, which gives what was built, the run that measured it, its figures and why it
was not kept, and the row names these records in its out_of_reach list.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Record
     - Rows
     - Design
   * - `best_code_range_1 <best_code_range_1.rst>`__
     - ``best_code_range``
     - Binary load array of the first lane
   * - `best_code_range_2 <best_code_range_2.rst>`__
     - ``best_code_range``
     - Thermometer load segments behind a static decoder
   * - `best_code_range_3 <best_code_range_3.rst>`__
     - ``best_code_range``
     - Switched transconductance segments
   * - `best_code_range_4 <best_code_range_4.rst>`__
     - ``best_code_range``
     - Triode shunt and ladder, with ideal bias
   * - `best_code_range_5 <best_code_range_5.rst>`__
     - ``best_code_range``
     - The load-coded cell with a triode shunt, with the analysis of the remaining levers
   * - `best_code_range_6 <best_code_range_6.rst>`__
     - ``best_code_range``
     - The switched-segment load that stands
   * - `subamp_pole_1 <subamp_pole_1.rst>`__
     - ``subamp_pole``, ``subamp_pole_wire2x``
     - Binary load array of the first lane
   * - `subamp_pole_2 <subamp_pole_2.rst>`__
     - ``subamp_pole``, ``subamp_pole_wire2x``
     - Thermometer load segments behind a static decoder
   * - `subamp_pole_3 <subamp_pole_3.rst>`__
     - ``subamp_pole``, ``subamp_pole_wire2x``
     - The triode shunt of the cell that stands, with the gain-bandwidth analysis
