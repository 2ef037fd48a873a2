* a model file with continuations, inline comments and a comment between continued lines
.param sw_first = 1.0 ; the nominal value
+ sw_second = 2.0 $ an inline comment

* between continued lines
+ sw_third = 3.0
.param sw_fourth = 4.0
