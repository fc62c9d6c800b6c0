* test library with a good section and one the tool cannot inline
.lib good
.param corner_factor=1
.include models_two_sections.lib
.endl good

.lib odd
.option scale=1e-6
.endl odd

.lib open
.param corner_factor=1
