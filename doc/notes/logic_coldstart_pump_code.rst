Cold start pump code
====================

The cold start chose its pump code by rounding the plant's fitted current to
steps of 50 uA. At ss_hot it wrote code 3 and at ff_cold code 5, not the code 4
that the registers reset to and that the model's loop figures assume, because
the fitted current differs from 200 uA at those corners.

The model now writes the pump code it used (fit.PUMP_CODE) into the plant file
as icp_code, the plant requires it as a code from 1 to 15, and the cold start
writes it to every ICP register. The plant's current per code step is the
fitted current over that code.

.. list-table::
   :header-rows: 1

   * - Run
     - ICP writes of a cold start on the bench's table with the current set
       to 170 uA
   * - cold start of commit 0fe3122 (test_coldstart_writes_the_plant_pump_code)
     - 0x0003 to every ICP register
   * - commit 6333347
     - 0x0004 to every ICP register

``make coldstart`` was run at tt on commit 31bbcd2 (model bench on the
schematic, then the cold start on its plant file). The plant file carried
icp_code 4, the cold start wrote 0x0004 to all eight ICP registers, and the
loop locked in band 5 after 17.25 us. The model bench was not run at ss_hot
or ff_cold. At those corners the code written is known only from the test
above, and the codes 3 and 5 that the old rounding gave there were not run
again.
