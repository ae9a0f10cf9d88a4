# vvp crash from a queue in an automatic task

The first model testbench read its Cx schedule in an automatic task that filled a local `real values[$]` queue. vvp 13 stopped with a segmentation fault at time 0, before any output, even in runs that never called the task. Removing the task made the crash go away, and a static task that fills a module-level queue runs. `model/model_tb.sv` reads its schedule that way, with a comment at the task.
